amrpll behavioural loop, development aid only
* Every block here is behavioural (XSPICE PFD, B-source pumps and oscillator phase). It checks the
* loop constants of the plan and is never judged by sign-off.

.param fref=100e6 ndiv=32 f0=3.2e9 kvp=100e6 kvi=200e6
.param ip=200u ii=20u rz=20k cr=0.65p ci=4p vcmv=0.6 vi0=0.85
.param tstep=1.25n

* REFERENCE, AHEAD OF THE FIRST FEEDBACK EDGE BY THE STEP
vref ref 0 pulse(0 1 {4n-tstep} 20p 20p {0.5/fref-20p} {1/fref})

* OSCILLATOR PHASE IN CYCLES AND DIVIDER
bphase 0 theta i = {f0}*1e-9 + {kvp}*1e-9*(v(vp)-{vcmv}) + {kvi}*1e-9*(v(vi)-{vi0})
cphase theta 0 1n
bfb fb 0 v = sin(2*pi*v(theta)/{ndiv}) > 0 ? 1 : 0

* PFD
vhi hi 0 1
vlo lo 0 0
abridge [ref fb hi lo] [refd fbd one zero] adc1
.model adc1 adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
aup one refd zero rst up upn dff1
adn one fbd zero rst dn dnn dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
arst [up dn] rst and1
.model and1 d_and(rise_delay=150p fall_delay=10p)
aout [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* PUMPS AND FILTER
bcpp 0 vp i = {ip}*(v(upa)-v(dna))
bcpi 0 vi i = {ii}*(v(upa)-v(dna))
rz vp vcm {rz}
vcm vcm 0 {vcmv}
cr vp 0 {cr}
ci vi 0 {ci}

* divider phase starts 0.4 of a cycle early, so the first feedback edge is at 4 ns
.ic v(vp)={vcmv} v(vi)={vi0} v(theta)={-0.4*ndiv}
.tran 5p 1.5u uic
.control
run
meas tran tfb when v(fb)=0.5 rise=1
wrdata behavioural_loop.txt v(ref) v(fb)
.endc
.end
