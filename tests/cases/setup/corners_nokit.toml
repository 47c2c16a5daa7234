kind = "cells"

[[corner]]
name = "nokit_027C_1v80"
process = "nokit"
vdd = 1.8
temp = 27
