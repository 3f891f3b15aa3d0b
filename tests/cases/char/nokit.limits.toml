# a limits file of a kit that is not on this machine, for the characterisation tests
kind = "cells"
kit = "nokit"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25
