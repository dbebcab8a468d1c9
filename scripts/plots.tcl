#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gnuplot_head.tcl]
cd $root
set corners {tt slow_hot fast_cold}
set data [file join build plots]
file mkdir $data [file join doc img]

# Run each plot bench at each corner
foreach corner $corners {
    foreach bench {plot_ac plot_noise plot_wake} {
        puts "running $bench at $corner"
        exec signoff sim runs/plots.toml $bench --corner $corner --samples 0 >@ stdout 2>@ stderr
        set name [string range $bench 5 end]
        file rename -force [file join $data $name.txt] [file join $data ${name}_$corner.txt]
    }
}

# Write one gnuplot script a figure
proc plot {name title ylabel xlabel columns {scale 1e-9}} {
    global corners data
    set script [file join $data $name.gp]
    set handle [open $script w]
    gnuplot_head $handle $name $title $xlabel $ylabel "bottom right"
    set parts {}
    foreach {file column label} $columns {
        foreach corner $corners {
            lappend parts "'$data/${file}_$corner.txt' using (\$1*$scale):$column with lines title '$label $corner'"
        }
    }
    puts $handle "plot [join $parts {, }]"
    close $handle
    puts "plotting doc/img/$name.png"
    exec gnuplot $script
}

set run "extracted blocks, high-gain mode, make plots"
plot gain "Differential gain and balance ($run)" "dB" "frequency (GHz)" {ac 2 "gain" ac 3 "balance"}
plot match "Input reflection ($run)" "S11 (dB)" "frequency (GHz)" {ac 4 "S11"}
plot noise "Noise figure ($run)" "NF (dB)" "frequency (GHz)" {noise 2 "NF"}
plot wake "Wake-up from power-down at 100 ns ($run)" "supply current (mA)" "time (us)" {wake 2 "idd"} 1e6
plot wake_cm "Output common mode after power-down release ($run)" "V" "time (us)" {wake 3 "vcm" wake 4 "fc"} 1e6
puts "plots done"
