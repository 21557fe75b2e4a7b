# LEF abstract of the cell named in CELL, from build/gds; run by make lef
set cell $::env(CELL)
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell
port makeall
lef write build/lef/$cell.lef -hide
quit -noprompt
