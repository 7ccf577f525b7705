# Model linearity plot

set terminal pngcairo size 640,400 font ",9" noenhanced
set output png
set datafile separator comma

set title "Model deviation from the best-fit line, code 32"
set xlabel "Input current (uA)"
set ylabel "Deviation (% of full scale)"
set xrange [1:10]
set yrange [*<-1.3*limit:1.3*limit<*]
set grid
set key bottom right title "Corner (nonlinearity over 37 points)"

# Draw the nonlinearity limit
set arrow from graph 0, first limit to graph 1, first limit nohead dashtype 2 linecolor "gray40"
set arrow from graph 0, first -limit to graph 1, first -limit nohead dashtype 2 linecolor "gray40"
set encoding utf8
set label sprintf("limit ±%g %%", limit) at graph 0.02, first limit offset 0, 0.6 textcolor "gray40"

plot for [corner in corners] csv skip 2 \
    using 2:(strcol(1) eq corner ? $5 : NaN) with linespoints pointtype 7 pointsize 0.5 \
    title value("title_".corner)
