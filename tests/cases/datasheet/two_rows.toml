# two rows for the datasheet table's tests
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "hum"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
about = "noise | at 10 kHz"
stretch = true
