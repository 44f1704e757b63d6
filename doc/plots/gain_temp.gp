# Conversion gain over corners and temperature

if (!exists("record")) record = "doc/records/gain_temp.csv"
if (!exists("output")) output = "doc/gain_temp.png"
load "doc/plots/style.gp"

set title "Conversion gain over corners and temperature, nominal LO (0.3 V peak per side)\nextracted core; conversion bench of benches/sweeps/sweeps.toml (make sweeps) in " . parents(record) font ",8"
set xlabel "temperature, C"
set ylabel "conversion gain, dB"
set xrange [-30:95]
set xtics (-20, 0, 27, 50, 85)
set offsets 0, 0, graph 0.3, graph 0.05

temp_title(c) = c eq "tt" ? "tt, 2.7 V" : (c eq "slow" ? "slow (ss, wcs), 2.5 V" : "fast (ff, bcs), 2.9 V")
present = corners(record)
plot for [i = 1:words(present)] record using "temp_c":(pick(word(present, i), "gain_db")) \
         with linespoints ls corner_style(word(present, i)) title temp_title(word(present, i))
