.subckt coil p n vss

* SERIES BRANCH
lseries p mid 2e-9   $ 2 nH differential
rseries mid n {2*3.14159265*3.2e9*2e-9/coil_q}   $ Q = coil_q at 3.2 GHz

* OXIDE AND SUBSTRATE
coxp p subp 40f   $ oxide under half the spiral
rsubp subp vss 300   $ substrate spreading resistance
coxn n subn 40f   $ oxide under half the spiral
rsubn subn vss 300   $ substrate spreading resistance
.ends coil
