# Shared head of the datasheet's gnuplot scripts

# Write the terminal, output, title, axes and key of one figure
proc gnuplot_head {handle name title xlabel ylabel key} {
    puts $handle "set terminal pngcairo noenhanced size 640,400 font 'Sans,10'"
    puts $handle "set output 'doc/img/$name.png'"
    puts $handle "set title \"$title\""
    puts $handle "set xlabel '$xlabel'"
    puts $handle "set ylabel '$ylabel'"
    puts $handle "set grid"
    puts $handle "set key $key"
}
