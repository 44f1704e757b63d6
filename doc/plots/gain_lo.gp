# Conversion gain against LO drive

if (!exists("record")) record = "doc/records/gain_lo.csv"
if (!exists("output")) output = "doc/gain_lo.png"
load "doc/plots/style.gp"

set title "Conversion gain against LO drive, 2.441 GHz RF pins to 1 MHz IF\nextracted core; conversion bench of benches/sweeps/sweeps.toml (make sweeps) in " . parents(record) font ",8"
set xlabel "LO EMF relative to nominal (0.3 V peak per side), dB"
set ylabel "conversion gain, dB"
set xrange [-7:7]
set x2range [-7:7]
set x2tics ("0.15 V" lo_db(0.15), "0.21 V" lo_db(0.21), "0.3 V" 0, "0.42 V" lo_db(0.42), "0.6 V" lo_db(0.6)) font ",8"
set offsets 0, 0, graph 0.3, graph 0.05

# mark the drive range of the gain_vs_lo row
set arrow 1 from -3, graph 0 to -3, graph 1 nohead back ls 11
set arrow 2 from 3, graph 0 to 3, graph 1 nohead back ls 11
set label 1 "gain_vs_lo range, LO -3 to +3 dB" at -2.8, graph 0.06 font ",8" tc rgb "#777777"

present = corners(record)
plot for [i = 1:words(present)] record using (lo_db(column("lo_amp"))):(pick(word(present, i), "gain_db")) \
         with linespoints ls corner_style(word(present, i)) title corner_title(word(present, i))
