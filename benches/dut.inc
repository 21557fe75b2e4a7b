* dut: both macros, of which a bench instantiates one by ab (0 liege_buffer, 1 liege_buffer_ab)
* Each top includes power_down.spice, so ngspice notes that level_shift is defined twice and keeps the first.
.include ../spice/liege_buffer.spice
.include ../spice/liege_buffer_ab.spice
.param ab=0 rload=20k
