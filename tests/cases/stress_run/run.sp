device voltage post test, one transistor in each cell that the post reads
.include cells.spice
vdd vdd 0 1.2
xfe vdd 0 lo trim0 frontend
.end
