# Trimmed threshold against carrier frequency

if (!exists("data")) data = "build/plots/threshold_carrier.dat"
if (!exists("output")) output = "doc/threshold_carrier.png"

# Check the data before the output file is opened
if (system(sprintf("test -s '%s'; echo $?", data)) + 0 != 0) {
    print sprintf("threshold_carrier.gp: no data at %s (run make carrier-record)", data)
    exit status 1
}
source_run = system(sprintf("sed -n 's/^# source //p' '%s'", data))
limits = system(sprintf("sed -n 's/^# limits //p' '%s'", data))
if (source_run eq "" || words(limits) != 2) {
    print sprintf("threshold_carrier.gp: %s lacks its source or limits line", data)
    exit status 1
}
low = real(word(limits, 1))
high = real(word(limits, 2))

# Carriers of the two band settings' reference tones, in MHz
carrier_433 = 433.92
carrier_915 = 915

set terminal pngcairo size 640,400 font "sans,10"
set output output
set title sprintf("Trimmed threshold against carrier, tt, extracted core with schematic\nbuffer and integrator (%s)", source_run) noenhanced
set xlabel "carrier (MHz)"
set ylabel "detect threshold at rfin (mV)"
set xrange [250:1050]
set xtics 100
set grid
set offsets 0, 0, 2, 0
set key top left

# Draw the limits and mark each setting's reference carrier
set arrow 1 from graph 0, first low to graph 1, first low nohead dashtype 2 lw 1.5 lc "black"
set arrow 2 from graph 0, first high to graph 1, first high nohead dashtype 2 lw 1.5 lc "black"
set arrow 3 from first carrier_433, graph 0 to first carrier_433, graph 1 nohead dashtype 3 lc rgb "#1f77b4"
set arrow 4 from first carrier_915, graph 0 to first carrier_915, graph 1 nohead dashtype 3 lc rgb "#d62728"

# A carrier left undetected at the search's ceiling is drawn at the ceiling
# as an open triangle, since its threshold lies somewhere above
above(column) = strcol(column) eq "NaN" ? column(column + 1) : NaN

plot data using 1:2 with linespoints lw 2 pt 7 lc rgb "#1f77b4" title "433.92 MHz setting (band low)", \
     data using 1:5 with linespoints lw 2 pt 5 lc rgb "#d62728" title "915 MHz setting (band high)", \
     data using 1:(above(2)) with points pt 8 ps 1.5 lc rgb "#1f77b4" notitle, \
     data using 1:(above(5)) with points pt 8 ps 1.5 lc rgb "#d62728" notitle
