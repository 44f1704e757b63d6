# IIP2 over the mismatch samples

if (!exists("record")) record = "doc/records/iip2.csv"
if (!exists("output")) output = "doc/iip2.png"
load "doc/plots/style.gp"

stats record using "sample" nooutput
samples = int(STATS_max)

set title sprintf("IIP2 at the RF pins (100 ohm differential), %d mismatch samples per corner\nmodel with each sample's offsets, tails and charge term; iip2 bench, %s", samples, folders(record)) font ",8"
set xlabel "mismatch sample"
set ylabel "IIP2, dBm"
set xrange [0.5:samples + 0.5]
set xtics 1
set yrange [25:*]

# Offset the corners sideways so that equal values stay visible.
plot record using (column("sample") - 0.2):(pick("tt", "iip2_dbm")) with points ls 1 title "tt", \
     record using (column("sample")):(pick("slow", "iip2_dbm")) with points ls 2 title "slow", \
     record using (column("sample") + 0.2):(pick("fast", "iip2_dbm")) with points ls 3 title "fast", \
     30 with lines ls 10 title "limit +30 dBm", \
     40 with lines ls 11 title "stretch +40 dBm"
