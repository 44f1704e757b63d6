# Offset before and after trim over the mismatch samples

if (!exists("record")) record = "doc/records/trim.csv"
if (!exists("output")) output = "doc/trim.png"
load "doc/plots/style.gp"

stats record using "sample" nooutput
samples = STATS_records

set title sprintf("IF offset before and after the production trim, %d mismatch samples at tt\nextracted core; trim bench of signoff/priham.toml in %s", samples, folders(record)) font ",8"
set xlabel "mismatch sample"
set ylabel "magnitude of the differential IF offset, mV"
set xrange [0.5:samples + 0.5]
set xtics 1
set yrange [0:*]

plot record using "sample":"offset_before_mv" with points ls 3 pt 6 title "before trim, middle code, 2.7 V, 27 C", \
     record using "sample":"offset_after_mv" with points ls 1 title "after trim, worst of 2.5 to 2.9 V, -20 to 85 C", \
     4 with lines ls 10 title "limit 4 mV"
