# |S21| of the extracted layout at every corner, from make touchstone
# usage: gnuplot -c scripts/s21.gp TOUCHSTONE_FOLDER PNG

if (ARGC != 2) {
    print "usage: gnuplot -c scripts/s21.gp TOUCHSTONE_FOLDER PNG"
    exit status 1
}
folder = ARG1
corners = "tt slow_cold slow_hot fast_cold fast_hot"
file(corner) = sprintf("%s/shurra_%s.s2p", folder, corner)

do for [corner in corners] {
    if (system(sprintf("test -r '%s' && echo found", file(corner))) ne "found") {
        print sprintf("s21.gp: %s is missing (make touchstone)", file(corner))
        exit status 1
    }
}

set terminal pngcairo size 640,400 font ",10" noenhanced
set output ARG2
set datafile commentschars "!#"

set title "Shurra |S21| at five corners, extracted layout"
set xlabel "frequency (GHz)"
set ylabel "|S21| (dB)"
set xrange [1:110]
set xtics 10
set grid linecolor rgb "#d8d8d8" dashtype solid
set key bottom right
colors = "#000000 #0072b2 #56b4e9 #d55e00 #e69f00"

# operating band
set object 1 rectangle from 58, graph 0 to 63, graph 1 behind fillcolor rgb "#e4e4e4" fillstyle solid noborder
set label 1 "58 to 63 GHz" at 60.5, graph 0.05 center front

# Touchstone data columns: frequency in Hz, then S11, S21, S12, S22 as real and imaginary
plot for [i = 1:words(corners)] file(word(corners, i)) using ($1/1e9):(10*log10($4**2 + $5**2)) \
    with lines linewidth 1.5 linecolor rgb word(colors, i) title word(corners, i)
