kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
