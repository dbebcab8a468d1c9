#!/usr/bin/env tclsh
# Ringing test cases

# Write one case: cosines centred on each measurement window, on a ramp
proc write_case {name title expect tolerance amplitudes} {
    set handle [open [file join [file dirname [info script]] $name] w]
    puts $handle $title
    puts $handle "* expect ring_ratio $expect $tolerance"
    puts $handle "* Written by ringing_cases.tcl."
    puts $handle ""
    puts $handle "* cosines centred on each window, on a 50 mV/us ramp"
    foreach side {p n} {
        lassign [dict get $amplitudes $side] early_in late_in early_sup late_sup
        puts $handle "Vae_$side ae_$side 0 PWL(0 0 200.5n 0 200.6n $early_in 203.4n $early_in 203.5n 0 300.5n 0 300.6n $early_sup 303.4n $early_sup 303.5n 0)"
        puts $handle "Val_$side al_$side 0 PWL(0 0 214.5n 0 214.6n $late_in 220.4n $late_in 220.5n 0 314.5n 0 314.6n $late_sup 320.4n $late_sup 320.5n 0)"
        puts $handle "B$side out$side 0 V = 0.4 + 5e4*time + v(ae_$side)*cos(6.283185307*2.5e9*(time - 202e-9)) + v(al_$side)*cos(6.283185307*2.4e9*(time - 217.5e-9))"
        puts $handle "Rload_$side out$side 0 1k"
    }
    puts $handle ""
    puts $handle ".tran 5p 330n 150n 5p"
    puts $handle ".include ../../benches/measure/ringing.sp"
    puts $handle ".end"
    close $handle
    puts "wrote $name"
}

write_case ringing_late_supply.sp "Known answer for the ringing ratio, worst after the supply kick" 0.03 0.0005 \
    {p {10m 0.1m 10m 0.1m} n {10m 0.2m 10m 0.3m}}
write_case ringing_late_input.sp "Known answer for the ringing ratio, worst after the input kick" 0.02 0.0005 \
    {p {4m 0.2m 10m 0.1m} n {10m 0.1m 10m 0.1m}}
write_case ringing_growing.sp "Known answer for the ringing ratio of a growing oscillation" 2.0 0.01 \
    {p {10m 20m 10m 0.1m} n {10m 0.1m 10m 0.1m}}
