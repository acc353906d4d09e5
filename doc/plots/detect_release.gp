# Detect and release through a 40 mV burst

if (!exists("data")) data = "build/plots/detect_release.dat"
if (!exists("output")) output = "doc/detect_release.png"

# Check the data before the output file is opened
if (system(sprintf("test -s '%s'; echo $?", data)) + 0 != 0) {
    print sprintf("detect_release.gp: no data at %s (run tclsh scripts/plots.tcl timing)", data)
    exit status 1
}
source_run = system(sprintf("sed -n 's/^# source //p' '%s'", data))
if (source_run eq "") {
    print sprintf("detect_release.gp: %s names no source run", data)
    exit status 1
}

# Carrier of the timing bench (benches/timing.tcl), in us
burst_on = 0.1
burst_off = 2.1
weak_on = 3.11

set terminal pngcairo size 640,400 font "sans,10"
set output output
set title sprintf("cd and dout through a 40 mV burst at tt, extracted core with schematic\nbuffer and integrator (%s)", source_run) noenhanced
set xlabel "time (us)"
set ylabel "voltage (V)"
set xrange [0:*]
set autoscale xfixmax
set yrange [-0.1:1.45]
set grid
set key at graph 0.98, graph 0.75 right

# Shade the burst and mark the weak carrier
set object 1 rectangle from first burst_on, graph 0 to first burst_off, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set label 1 "40 mV" at first (burst_on + burst_off) / 2, graph 0.94 center
set arrow 1 from first weak_on, graph 0 to first weak_on, graph 1 nohead dashtype 2 lc "gray40"
set label 2 "12.5 mV from here" at first weak_on, graph 0.94 offset 0.5, 0

plot data using 1:2 with lines lw 2 title "cd", \
     data using 1:3 with lines lw 1.5 title "dout"
