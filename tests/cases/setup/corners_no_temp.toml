kind = "cells"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8

[[spec]]
name = "example"
