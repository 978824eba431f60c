# Output power and gain against available input power at every corner, from
# the behavioural model's AM-AM records (lines: pin_dbm pout_dbm gain_db phase_deg)
# usage: gnuplot -c scripts/amam.gp AMAM_FOLDER PNG

if (ARGC != 2) {
    print "usage: gnuplot -c scripts/amam.gp AMAM_FOLDER PNG"
    exit status 1
}
folder = ARG1
corners = "tt slow_cold slow_hot fast_cold fast_hot"
file(corner) = sprintf("%s/%s.txt", folder, corner)

do for [corner in corners] {
    if (system(sprintf("test -r '%s' && echo found", file(corner))) ne "found") {
        print sprintf("amam.gp: %s is missing", file(corner))
        exit status 1
    }
}

set terminal pngcairo size 640,400 font ",10" noenhanced
set output ARG2
colors = "#000000 #0072b2 #56b4e9 #d55e00 #e69f00"
set grid linecolor rgb "#d8d8d8" dashtype solid
set lmargin 9
set rmargin 3

set multiplot layout 2,1 title "Shurra AM-AM at five corners, behavioural model"

# output power
set key bottom right
set ylabel "output power (dBm)"
set format x ""
set bmargin 0.5
plot for [i = 1:words(corners)] file(word(corners, i)) using 1:2 \
    with lines linewidth 1.5 linecolor rgb word(colors, i) title word(corners, i)

# gain
unset key
set ylabel "gain (dB)"
set ytics 4
set xlabel "available input power (dBm)"
set format x "%g"
set tmargin 0.5
set bmargin 3.5
plot for [i = 1:words(corners)] file(word(corners, i)) using 1:3 \
    with lines linewidth 1.5 linecolor rgb word(colors, i) notitle

unset multiplot
