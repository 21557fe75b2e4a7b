# LEF abstract of the cell named in CELL, from build/gds; run by make lef
set cell $::env(CELL)
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell
port makeall

# direction and use of the macro's pins
foreach {name class use} {vdda inout power vss inout ground vddl inout power inp input signal inn input signal out output signal run input signal} {
    port $name class $class
    port $name use $use
}

lef write build/lef/$cell.lef -hide
quit -noprompt
