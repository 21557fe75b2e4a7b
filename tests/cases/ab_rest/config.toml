# two corners and four rows of the class-AB variant's other rows, for doc/ab_rest_table.py
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2, ab = 1}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.5
temp = 125
params = {vddl = 1.08, ab = 1}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2.5
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
stretch = true
corners = ["tt"]
reason = "a test case"

[[spec]]
name = "startup_time"
figure = "startup.start_us"
max = 5
unit = "us"
at = {tramp = ["0", "1u"]}

[[spec]]
name = "startup_current"
figure = "startup.iref_ua"
min = 1
unit = "uA"
at = {tramp = ["0", "1u"]}
