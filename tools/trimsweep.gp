# Model trim sweep plot

set terminal pngcairo size 640,400 font ",9" noenhanced
set output png
set datafile separator comma

set title "Model gain error of the 2 to 8 uA slope against 625 kHz/uA"
set xlabel "Trim code"
set ylabel "Gain error (%)"
set xrange [0:63]
set xtics 0, 8, 64
set grid
set key top left opaque title "Corner (code nearest the target)"

# Shade the trimmed-gain band
set object 1 rectangle from graph 0, first low to graph 1, first high behind \
    fillcolor "gray85" fillstyle solid noborder

plot for [corner in corners] csv skip 2 \
    using 2:(strcol(1) eq corner ? $5 : NaN) with linespoints pointtype 7 pointsize 0.4 \
    title value("title_".corner), \
    NaN with boxes fillcolor "gray85" fillstyle solid noborder title sprintf("trimmed limit %g to %g %%", low, high)
