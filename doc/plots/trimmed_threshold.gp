# Trimmed threshold of every mismatch sample

if (!exists("data")) data = "build/plots/trimmed_threshold.dat"
if (!exists("output")) output = "doc/trimmed_threshold.png"

# Check the data before the output file is opened
if (system(sprintf("test -s '%s'; echo $?", data)) + 0 != 0) {
    print sprintf("trimmed_threshold.gp: no data at %s (run tclsh scripts/plots.tcl trimmed)", data)
    exit status 1
}
source_run = system(sprintf("sed -n 's/^# source //p' '%s'", data))
limits = system(sprintf("sed -n 's/^# limits //p' '%s'", data))
if (source_run eq "" || words(limits) != 2) {
    print sprintf("trimmed_threshold.gp: %s lacks its source or limits line", data)
    exit status 1
}
low = real(word(limits, 1))
high = real(word(limits, 2))
stats data using 1 nooutput
samples = STATS_max

set terminal pngcairo size 640,400 font "sans,10"
set output output
set title sprintf("Trimmed threshold, extracted core with schematic buffer and integrator\n(%s)", source_run) noenhanced
set xlabel "mismatch sample"
set ylabel "trimmed threshold at rfin (mV)"
set xrange [0.5:samples + 0.5]
set yrange [low - 4:high + 4]
set xtics 1
set grid ytics
set key outside right top

# Draw the limits as lines across the plot
set arrow 1 from graph 0, first low to graph 1, first low nohead dashtype 2 lw 1.5 lc "black"
set arrow 2 from graph 0, first high to graph 1, first high nohead dashtype 2 lw 1.5 lc "black"
set label 1 sprintf("min %g mV", low) at graph 0.02, first low offset 0, 0.7
set label 2 sprintf("max %g mV", high) at graph 0.02, first high offset 0, -0.9

plot data using 1:2 with linespoints lw 2 pt 7 title "tt", \
     data using 1:3 with linespoints lw 2 pt 5 title "slow", \
     data using 1:4 with linespoints lw 2 pt 9 title "fast"
