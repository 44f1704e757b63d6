# Datasheet plot style

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set datafile separator ","
set datafile columnheaders
set grid lc rgb "#dddddd"
set key inside top right vertical Right noreverse samplen 1.5 box opaque
set offsets 0, 0, graph 0.3, 0
set tics nomirror

set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#2a8a45" lw 2 pt 5 ps 0.8
set style line 3 lc rgb "#c8452c" lw 2 pt 9 ps 1.0
set style line 10 lc rgb "#555555" lw 1.5 dt 2
set style line 11 lc rgb "#999999" lw 1.5 dt 3

# corners in a record, and their look
corners(file) = system("for c in tt slow fast; do grep -q \"^$c,\" '" . file . "' && printf '%s ' $c; done")
corner_style(c) = c eq "tt" ? 1 : (c eq "slow" ? 2 : 3)
corner_title(c) = c eq "tt" ? "tt, 2.7 V, 27 C" : (c eq "slow" ? "slow, 2.5 V, -20 C" : "fast, 2.9 V, 85 C")

# pick one corner's rows of a record
pick(name, col) = strcol("corner") eq name ? column(col) : NaN

# LO drive relative to the nominal 0.3 V peak EMF per side
lo_db(amplitude) = 20*log10(amplitude/0.3)

# run folders named in the record's first line, and the folders that hold them
folders(file) = system("head -n 1 '" . file . "' | sed -e 's/.* from //' | grep -o '([^)]*)' | tr -d '()' | sort -u | paste -sd ' ' -")
parents(file) = system("head -n 1 '" . file . "' | sed -e 's/.* from //' | grep -o '([^)]*)' | tr -d '()' | xargs -n 1 dirname | sort -u | paste -sd ' ' -")
