* run at tt, 3.3 V, 27 C
.param ab=0 rload=20k
.param cload=20p rload=1k
