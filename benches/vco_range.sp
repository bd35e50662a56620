amrpll vco_range: band coverage, swing, oxide stress and control-port load of the LC tank on the IP's bias

.include circuits/coil.spice
.include circuits/capbank.spice
.include circuits/vco.spice
.include circuits/cml_div2.spice
.include circuits/cml2cmos.spice
.include circuits/bias.spice

* Plain Newton fails at every operating point of this deck and gmin stepping finds it, so
* noopiter skips the first 100 iterations.
.option method=trap abstol=1e-10 vntol=1e-7 klu noopiter

* SUPPLIES
* The tank, the divider with its buffers and the bias block have separate sources, so the
* oscillator's power is read alone.
vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}
vsupbias vddbias 0 {vdd}

* BIAS
ren vddbias en 1k
* pump trim at the nominal code
.param trim_code=30
vtrim0 cp_trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 cp_trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 cp_trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 cp_trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 cp_trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 cp_trim5 0 {vdd*floor(trim_code/32)}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 vddbias 0 bias

* PUMP REFERENCE LOADS
* the input diodes of the proportional pump (ratio 1) and the integral pump (ratio 0.1)
xd_cpp ib_cpp ib_cpp s_cpp 0 sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.12 as=37.12 pd=132.6 ps=132.6
xr_cpp s_cpp 0 0 sky130_fd_pr__res_high_po_5p73 l=3
xd_cpi ib_cpi ib_cpi s_cpi 0 sky130_fd_pr__nfet_01v8 w=12.8 l=2 nf=2 ad=3.71 as=3.71 pd=13.38 ps=13.38
xr_cpi s_cpi 0 0 sky130_fd_pr__res_high_po_5p73 l=41.55

* CONTROL VOLTAGES
* vp is the bias block's vcm and vi its vmid, each through a step source. vvioff moves vi to
* the other points of the sweep. The step moves a control by delta at 0.2 ns, before start-up,
* so the charge drawn through it over the measured window gives the port's large-signal
* capacitance. rfp and rfi are shorts except in the ripple run, where they and cfp, cfi stand
* for the loop filter (20 kOhm and 0.25 pF on vp, 4 pF held to vmid through 5 kOhm on vi).
* Every setting is a parameter, changed with alterparam and reset before each run, so that
* the operating point starts from the node levels of that run.
.param viset=0.58 vioff=0 vpstep=0 vistep=0 rfpval=1m rfival=1m rcval=1e12
.param lev0=0 lev1=0 lev2=0 lev3=0
vvpstep vp_a vcm pulse(0 {vpstep} 0.2n 20p 20p 100n 200n)
rfp vp_a vp {rfpval}
cfp vp vp_c 0.25p
rcfp vp_c 0 {rcval}
vvioff vi_o vmid {vioff}
vvistep vi_a vi_o pulse(0 {vistep} 0.2n 20p 20p 100n 200n)
rfi vi_a vi {rfival}
cfi vi vi_c 4p
rcfi vi_c 0 {rcval}

* BAND CODE
vb0 b0drv 0 {lev0}
vb1 b1drv 0 {lev1}
vb2 b2drv 0 {lev2}
vb3 b3drv 0 {lev3}
rb0 b0drv b0 100
rb1 b1drv b1 100
rb2 b2drv b2 100
rb3 b3drv b3 100

* TANK
xvco p n vp vi ib_vco vdd 0 vco
xbank p n b0 b1 b2 b3 vdd 0 capbank
xcoil p n 0 coil

* DIVIDER WITH BOTH BUFFERS
xdiv p n ip in qp qn ib_div vdddiv 0 cml_div2
xbufi ip in oip oin ib_bufi vdddiv 0 cml2cmos
xbufq qp qn oqp oqn ib_bufq vdddiv 0 cml2cmos
cw_oip oip 0 20f
cw_oin oin 0 20f
cw_oqp oqp 0 20f
cw_oqn oqn 0 20f

* The divider is symmetric and would stay balanced, so its master outputs start apart.
.ic v(ip)=1.7 v(in)=1.2

* The kit varactor's log(cosh()) overflows while ngspice steps gmin, so the tank and the
* varactor wells are held at their levels through the operating point, vi at the run's own value.
* The tank starts 0.42 V above vmid, near its own common mode at every corner, once vmid is known.
* vi_o, set by its two sources, has no nodeset. It has no diagonal entry in the matrix, and KLU
* cannot add one, so a nodeset there aborts every analysis.
.param vpset=0.69 tankset=1.0
.nodeset v(p)={tankset} v(n)={tankset} v(vcm)=0.69 v(vmid)=0.58 v(vp)=0.69 v(xvco.vp_well)=0.69
.nodeset v(vi)={viset} v(vi_a)={viset} v(xvco.vi_well)={viset}
.ic v(p)={tankset} v(n)={tankset} v(xvco.vp_well)={vpset} v(xvco.vi_well)={viset}

* START-UP KICK
ikick p n pulse(0 1m 0.1n 20p 20p 50p 1)

.control
set noaskquit
save p n ip in vp vi vcm vmid vdd b0 b1 b2 b3 vvpstep#branch vvistep#branch vsup#branch
save xbank.a0 xbank.c0 xbank.a1 xbank.c1 xbank.a2 xbank.c2 xbank.a3 xbank.c3
save xvco.tail xvco.vi_well xvco.vp_well

* Each run starts up in the first 6 ns and is then measured over 8 cycles. Against 16
* cycles at tt that moved the band edges and the least overlap by at most 0.4 MHz, and the printed Kvi
* and vi port capacitance by 3.5%. A run stops half a cycle after the 9 cycles that it reads from
* 6 ns, at the lowest frequency that it can have: 2.65 GHz, or the band's own frequency at 0.3 V for
* its higher vi, or the lower end of the bracket in the lock search.
* A run whose crossings are not found counts as a failure and its figures are left unprinted.
let vddv = @vsup[dc]
let run_stop = 6e-9 + 9.5/2.65e9

* OPERATING POINT
* A bare op steps gmin through the varactor overflow, so the bias levels are read at the start
* of a short transient, whose operating point holds the tank and the wells.
tran 12.5p 25p 0 12.5p
let vcmop = v(vcm)[0]
let vmidop = v(vmid)[0]
set tp = $curplot
set r_vcm = $&vcmop
set r_vmid = $&vmidop
setplot const
destroy $tp
let vcmv = $r_vcm
let vmidv = $r_vmid
alterparam vpset = $&vcmv
let tanklevel = vmidv + 0.42
alterparam tankset = $&tanklevel
let delta = 0.05
let vset = vector(3)
let vset[0] = 0.3
let vset[1] = vmidv
let vset[2] = 1.4
let freq = vector(48)
let swing = vector(48)
let cm = vector(48)
let idd = vector(48)
let oxide = vector(48)
let junction = vector(48)
let failed = 0
let divfail = 0
let divok = vector(48)

* BAND SWEEP
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let lev0 = bit0*vddv
  let lev1 = bit1*vddv
  let lev2 = bit2*vddv
  let lev3 = bit3*vddv
  alterparam lev0 = $&lev0
  alterparam lev1 = $&lev1
  alterparam lev2 = $&lev2
  alterparam lev3 = $&lev3
  let k = 0
  while k < 3
    let vnow = vset[k]
    let voff = vnow - vmidv
    alterparam viset = $&vnow
    alterparam vioff = $&voff
    reset
    let stop_now = run_stop
    if (k gt 0) & (freq[3*code] gt 0)
      let stop_now = 6e-9 + 9.5/freq[3*code]
    end
    tran 12.5p $&stop_now 0 12.5p
    let vd = v(p) - v(n)
    let vc = (v(p) + v(n))/2
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 td=6n
    meas tran tb when vd=0 rise=9 td=6n
    let vdiv = v(ip) - v(in)
    let da = 0
    let db = 0
    meas tran da when vdiv=0 rise=1 td=6n
    meas tran db when vdiv=0 rise=4 td=6n
    let good = (ta gt 0) & (tb gt ta)
    let dgood = 0
    if (da gt 0) & (db gt da)
      let dgood = abs(3*(tb - ta)/(8*(db - da)) - 0.5) lt 0.01
    end

    * gate to drain and gate to source of every bank switch, core device and varactor
    let ox = abs(v(b0) - v(xbank.a0))
    let x = abs(v(b0) - v(xbank.c0))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b1) - v(xbank.a1))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b1) - v(xbank.c1))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b2) - v(xbank.a2))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b2) - v(xbank.c2))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b3) - v(xbank.a3))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(b3) - v(xbank.c3))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(vd)
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(p) - v(xvco.tail))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(n) - v(xvco.tail))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(vdd) - v(p))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(vdd) - v(n))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(p) - v(xvco.vi_well))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(n) - v(xvco.vi_well))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(p) - v(xvco.vp_well))
    let ox = (ox + x + abs(ox - x))/2
    let x = abs(v(n) - v(xvco.vp_well))
    let ox = (ox + x + abs(ox - x))/2

    * lowest drain or source level of any bank switch, against the substrate junction
    let jn = (v(xbank.a0) + v(xbank.c0) - abs(v(xbank.a0) - v(xbank.c0)))/2
    let x = (v(xbank.a1) + v(xbank.c1) - abs(v(xbank.a1) - v(xbank.c1)))/2
    let jn = (jn + x - abs(jn - x))/2
    let x = (v(xbank.a2) + v(xbank.c2) - abs(v(xbank.a2) - v(xbank.c2)))/2
    let jn = (jn + x - abs(jn - x))/2
    let x = (v(xbank.a3) + v(xbank.c3) - abs(v(xbank.a3) - v(xbank.c3)))/2
    let jn = (jn + x - abs(jn - x))/2

    let fr = 0
    let vmax = 0
    let vmin = 0
    let vcavg = 0
    let iavg = 0
    let oxmax = 0
    let jnmin = 0
    if good
      let fr = 8/(tb - ta)
      meas tran vmax max vd from=$&ta to=$&tb
      meas tran vmin min vd from=$&ta to=$&tb
      meas tran vcavg avg vc from=$&ta to=$&tb
      meas tran iavg avg vsup#branch from=$&ta to=$&tb
      meas tran oxmax max ox from=$&ta to=$&tb
      meas tran jnmin min jn from=$&ta to=$&tb
    end
    set tp = $curplot
    set r_good = $&good
    set r_div = $&dgood
    set r_f = $&fr
    set r_max = $&vmax
    set r_min = $&vmin
    set r_cm = $&vcavg
    set r_i = $&iavg
    set r_ox = $&oxmax
    set r_jn = $&jnmin
    setplot const
    destroy $tp
    let idx = 3*code + k
    if $r_good
      let freq[idx] = $r_f
      let swing[idx] = ($r_max - $r_min)/2
      let cm[idx] = $r_cm
      let idd[idx] = -$r_i
      let oxide[idx] = $r_ox
      let junction[idx] = $r_jn
    else
      let failed = failed + 1
    end
    let divok[idx] = $r_div
    if $r_div eq 0
      let divfail = divfail + 1
    end
    let k = k + 1
  end
  let f0 = freq[3*code]/1e9
  let f1 = freq[3*code+1]/1e9
  let f2 = freq[3*code+2]/1e9
  let s1 = swing[3*code+1]
  let o1 = oxide[3*code]
  let o2 = oxide[3*code+1]
  let o3 = oxide[3*code+2]
  let d0 = divok[3*code]
  let d1 = divok[3*code+1]
  let d2 = divok[3*code+2]
  echo band $&code: $&f0 $&f1 $&f2 GHz at vi 0.3, vmid, 1.4 V, swing $&s1 V, oxide $&o1 $&o2 $&o3 V, divider $&d0 $&d1 $&d2
  let code = code + 1
end

* BAND FIGURES
let fmin = vector(16)
let fmax = vector(16)
let code = 0
let lock = 0
let best = 1e12
while code < 16
  let fmin[code] = freq[3*code]
  let fmax[code] = freq[3*code]
  let k = 1
  while k < 3
    if freq[3*code+k] lt fmin[code]
      let fmin[code] = freq[3*code+k]
    end
    if freq[3*code+k] gt fmax[code]
      let fmax[code] = freq[3*code+k]
    end
    let k = k + 1
  end
  let err = abs(freq[3*code+1] - 3.2e9)
  if err lt best
    let best = err
    let lock = code
  end
  let code = code + 1
end
let overlap = 1e12
let code = 0
while code < 15
  let ov = fmax[code+1] - fmin[code]
  if ov lt overlap
    let overlap = ov
  end
  let code = code + 1
end
if failed eq 0
  let f_low = minimum(fmin)/1e9
  let f_high = maximum(fmax)/1e9
  let overlap_mhz = overlap/1e6
  let tank_cm = cm[3*lock+1]
  let swing_min = minimum(swing)
  let swing_lock = swing[3*lock+1]
  let oxide_max = maximum(oxide)
  let junction_min = minimum(junction)
  let power_mw = idd[3*lock+1]*vddv*1e3
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_mhz = $&overlap_mhz
  echo oxide_max_v = $&oxide_max
  echo bank_node_min_v = $&junction_min
  echo tank_cm_v = $&tank_cm
  echo vcm_v = $&vcmv
  echo vmid_v = $&vmidv
  echo swing_min_v = $&swing_min
  echo swing_lock_v = $&swing_lock
  echo lock_band = $&lock
  echo divider_miscounts = $&divfail
  echo vco_power_mw = $&power_mw
else
  echo band sweep failed in $&failed runs
end

* LOCK BAND
let bit0 = lock - 2*floor(lock/2)
let bit1 = floor(lock/2) - 2*floor(lock/4)
let bit2 = floor(lock/4) - 2*floor(lock/8)
let bit3 = floor(lock/8)
let lev0 = bit0*vddv
let lev1 = bit1*vddv
let lev2 = bit2*vddv
let lev3 = bit3*vddv
alterparam lev0 = $&lev0
alterparam lev1 = $&lev1
alterparam lev2 = $&lev2
alterparam lev3 = $&lev3

* VI AT 3.2 GHZ
* Four steps of a secant kept inside the bracket around 3.2 GHz on the lock band. Each step
* lands at least a tenth of the bracket from its ends, so the bracket always shrinks.
let ftarget = 3.2e9
if freq[3*lock+1] gt ftarget
  let vlo = 0.3
  let flo = freq[3*lock]
  let vhi = vmidv
  let fhi = freq[3*lock+1]
else
  let vlo = vmidv
  let flo = freq[3*lock+1]
  let vhi = 1.4
  let fhi = freq[3*lock+2]
end
let lockfail = 0
if (flo gt ftarget) | (fhi lt ftarget)
  let lockfail = 1
end
let vilock = vlo
let flock = flo
if abs(fhi - ftarget) lt abs(flo - ftarget)
  let vilock = vhi
  let flock = fhi
end
let s = 0
while (s < 4) & (lockfail eq 0)
  let vnew = vlo + (ftarget - flo)*(vhi - vlo)/(fhi - flo)
  let vmargin = 0.1*(vhi - vlo)
  if vnew lt vlo + vmargin
    let vnew = vlo + vmargin
  end
  if vnew gt vhi - vmargin
    let vnew = vhi - vmargin
  end
  let voff = vnew - vmidv
  alterparam viset = $&vnew
  alterparam vioff = $&voff
  reset
  let stop_now = 6e-9 + 9.5/flo
  tran 12.5p $&stop_now 0 12.5p
  let vd = v(p) - v(n)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=9 td=6n
  let good = (ta gt 0) & (tb gt ta)
  let fr = 0
  if good
    let fr = 8/(tb - ta)
  end
  set tp = $curplot
  set r_good = $&good
  set r_f = $&fr
  setplot const
  destroy $tp
  if $r_good
    let fnew = $r_f
    if fnew lt ftarget
      let vlo = vnew
      let flo = fnew
    else
      let vhi = vnew
      let fhi = fnew
    end
    if abs(fnew - ftarget) lt abs(flock - ftarget)
      let vilock = vnew
      let flock = fnew
    end
  else
    let lockfail = 1
  end
  let s = s + 1
end
if lockfail eq 0
  let flock_ghz = flock/1e9
  echo vi_lock_v = $&vilock
  echo f_at_vi_lock_ghz = $&flock_ghz
else
  let vilock = vmidv
  echo vi lock search failed on band $&lock
end
let voff = vilock - vmidv
alterparam viset = $&vilock
alterparam vioff = $&voff

* CONTROL GAINS AND PORT LOAD
* kvp at vcm and kvi at vi_lock, both on the lock band with vi at vi_lock. The charge drawn
* through the step source, averaged over the measured cycles, gives the port capacitance
* with the tank oscillating.
let gainf = vector(4)
let gainq = vector(4)
let gfail = 0
let m = 0
while m < 4
  let sgn = 1 - 2*(m - 2*floor(m/2))
  let step = sgn*delta
  let zero = 0
  if m lt 2
    alterparam vpstep = $&step
    alterparam vistep = $&zero
  else
    alterparam vpstep = $&zero
    alterparam vistep = $&step
  end
  reset
  * a step of delta moves the lock frequency by under 2%
  let stop_now = run_stop
  if lockfail eq 0
    let stop_now = 6e-9 + 9.5/(0.98*flock)
  end
  tran 12.5p $&stop_now 0 12.5p
  let vd = v(p) - v(n)
  if m lt 2
    let qport = -integ(vvpstep#branch)
  else
    let qport = -integ(vvistep#branch)
  end
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=9 td=6n
  let good = (ta gt 0) & (tb gt ta)
  let fr = 0
  let qavg = 0
  if good
    let fr = 8/(tb - ta)
    meas tran qavg avg qport from=$&ta to=$&tb
  end
  set tp = $curplot
  set r_good = $&good
  set r_f = $&fr
  set r_q = $&qavg
  setplot const
  destroy $tp
  if $r_good
    let gainf[m] = $r_f
    let gainq[m] = $r_q
  else
    let gfail = gfail + 1
  end
  let m = m + 1
end
alterparam vpstep = 0
alterparam vistep = 0
if gfail eq 0
  let kvp = (gainf[0] - gainf[1])/(2*delta)/1e6
  let kvi = (gainf[2] - gainf[3])/(2*delta)/1e6
  let cvp = (gainq[0] - gainq[1])/(2*delta)*1e15
  let cvi = (gainq[2] - gainq[3])/(2*delta)*1e15
  echo kvp_mhz_per_v = $&kvp
  echo kvi_mhz_per_v = $&kvi
  echo cvp_ff = $&cvp
  echo cvi_ff = $&cvi
else
  echo gain runs failed in $&gfail runs
end

* CONTROL RIPPLE
* The lock band at vmid with the loop filter in place and vi held, as during the band search.
* vp still settles from start-up by a few mV a ns, so the ripple is taken over the last tank
* cycle, as half its peak-to-peak less the drift between the cycle's ends.
alterparam viset = $&vmidv
alterparam vioff = 0
alterparam rfpval = 20k
alterparam rfival = 5k
alterparam rcval = 1m
reset
tran 12.5p 12.5n 0 12.5p
let vd = v(p) - v(n)
let tc = 0
meas tran tc when vd=0 rise=1 td=11.5n
let rgood = tc gt 0
let vpmax = 0
let vpmin = 0
let vimax = 0
let vimin = 0
let vpa = 0
let vpb = 0
let via = 0
let vib = 0
if rgood
  let tend = tc + 1/freq[3*lock+1]
  meas tran vpmax max v(vp) from=$&tc to=$&tend
  meas tran vpmin min v(vp) from=$&tc to=$&tend
  meas tran vimax max v(vi) from=$&tc to=$&tend
  meas tran vimin min v(vi) from=$&tc to=$&tend
  meas tran vpa find v(vp) at=$&tc
  meas tran vpb find v(vp) at=$&tend
  meas tran via find v(vi) at=$&tc
  meas tran vib find v(vi) at=$&tend
end
set tp = $curplot
set r_good = $&rgood
set r_vp = $&vpmax
set r_vpl = $&vpmin
set r_vi = $&vimax
set r_vil = $&vimin
set r_vpd = $&vpa
set r_vpe = $&vpb
set r_vid = $&via
set r_vie = $&vib
setplot const
destroy $tp
if $r_good
  let ripple_vp = ($r_vp - $r_vpl - abs($r_vpe - $r_vpd))/2*1e3
  let ripple_vi = ($r_vi - $r_vil - abs($r_vie - $r_vid))/2*1e3
  echo ripple_vp_mv = $&ripple_vp
  echo ripple_vi_mv = $&ripple_vi
else
  echo ripple run failed
end

* CPU TIME
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
