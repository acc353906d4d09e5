# Detect threshold against trim code

if (!exists("data")) data = "build/plots/threshold_code.dat"
if (!exists("output")) output = "doc/threshold_code.png"

# Check the data before the output file is opened
if (system(sprintf("test -s '%s'; echo $?", data)) + 0 != 0) {
    print sprintf("threshold_code.gp: no data at %s (run tclsh scripts/plots.tcl codes)", data)
    exit status 1
}
source_run = system(sprintf("sed -n 's/^# source //p' '%s'", data))
if (source_run eq "") {
    print sprintf("threshold_code.gp: %s names no source run", data)
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,10"
set output output
set title sprintf("Detect threshold against trim code, Verilog-A model (%s)", source_run) noenhanced
set xlabel "trim code"
set ylabel "detect threshold at rfin (mV)"
set xrange [0:31]
set xtics 4
set mxtics 4
set grid
set key top left
set label 1 "0 mV: the code detects with no carrier" at graph 0.98, graph 0.05 right

plot data using 1:2 with lines lw 2 title "tt", \
     data using 1:3 with lines lw 2 title "slow", \
     data using 1:4 with lines lw 2 title "fast"
