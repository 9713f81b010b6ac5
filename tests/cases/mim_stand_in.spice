* test input: stand-ins for the MIM sampler's netlist, an ideal capacitor between the plates and one
* to the substrate on the bottom plate, which the measurement must not count
.subckt mim_sampler vss a b top bottom
Rab a b 294k
Cplates top bottom 812f
Cbottom bottom vss 50f
Ctop top vss 20f
.ends mim_sampler
