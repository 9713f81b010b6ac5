# test input: cells/mirror_synapse/sizes.toml with one Latin-1 byte in this comment (1.5 µm)
# sizes of mirror_synapse, from the hand calculation of doc/mirror_synapse.md until the sizer writes them
w_mirror = 1.5
l_mirror = 10.0
