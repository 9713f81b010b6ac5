# test input: sizes of the twin pfet groups
w_unit = 1.0
l_unit = 0.5
