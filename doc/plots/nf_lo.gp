# Noise figure against LO drive

if (!exists("record")) record = "doc/records/nf_lo.csv"
if (!exists("output")) output = "doc/nf_lo.png"
load "doc/plots/style.gp"

set title "DSB noise figure against LO drive, estimate from .noise at 32 frozen LO points\nextracted core; noise bench of benches/sweeps/sweeps.toml (make sweeps) in " . parents(record) font ",8"
set xlabel "LO EMF relative to nominal (0.3 V peak per side), dB"
set ylabel "DSB noise figure (estimate), dB"
set xrange [-7:7]
set x2range [-7:7]
set x2tics ("0.15 V" lo_db(0.15), "0.21 V" lo_db(0.21), "0.3 V" 0, "0.42 V" lo_db(0.42), "0.6 V" lo_db(0.6)) font ",8"
set offsets 0, 0, graph 0.3, graph 0.1

present = corners(record)
plot for [i = 1:words(present)] record using (lo_db(column("lo_amp"))):(pick(word(present, i), "nf_dsb_db")) \
         with linespoints ls corner_style(word(present, i)) title corner_title(word(present, i)), \
     14 with lines ls 10 title "limit 14 dB", \
     11 with lines ls 11 title "stretch 11 dB"
