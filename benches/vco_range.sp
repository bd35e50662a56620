amrpll vco_range: band coverage, swing and control-port load of the LC tank

.include circuits/coil.spice
.include circuits/capbank.spice
.include circuits/vco.spice
.include circuits/cml_div2.spice

.option method=trap abstol=1e-10 vntol=1e-7

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}
iib vdd ib 100u
iibdiv vdddiv ibdiv 100u

* CONTROL VOLTAGES
* Each control is a DC source plus a step source. The step moves the control
* by a small amount before start-up, so the charge drawn from it over the
* measured window gives the large-signal capacitance of the port.
vvpdc vpdc 0 0.7
vvpstep vp vpdc pulse(0 0 0.2n 20p 20p 100n 200n)
vvidc vidc 0 0.85
vvistep vi vidc pulse(0 0 0.2n 20p 20p 100n 200n)

* BAND CODE
vb0 b0drv 0 0
vb1 b1drv 0 0
vb2 b2drv 0 0
vb3 b3drv 0 0
rb0 b0drv b0 100
rb1 b1drv b1 100
rb2 b2drv b2 100
rb3 b3drv b3 100

* TANK
xvco p n vp vi ib vdd 0 vco
xbank p n b0 b1 b2 b3 vdd 0 capbank
xcoil p n 0 coil

* DIVIDER LOAD
xdiv p n ip in qp qn ibdiv vdddiv 0 cml_div2

* START-UP KICK
ikick p n pulse(0 1m 0.1n 20p 20p 50p 1)

.control
set noaskquit
save p n ip in vvpstep#branch vvistep#branch vsup#branch

* Each run starts up in the first 6 ns (6.25 ps steps) and is then measured
* over 16 cycles. A run whose crossings are not found counts as a failure and
* its figures are left unprinted.
let vddv = @vsup[dc]

* vcm sits 0.31 V and vmid 0.16 V below the DC tank common mode, as the
* replica in the bias block sets them
op
let vtank = v(p)
set r_vt = $&vtank
setplot const
let vtank_dc = $r_vt
let vcmv = vtank_dc - 0.31
let vmidv = vtank_dc - 0.16
alter vvpdc dc = $&vcmv
alter vvidc dc = $&vmidv
let delta = 0.05
let vset = vector(3)
let vset[0] = 0.3
let vset[1] = vmidv
let vset[2] = 1.4
let freq = vector(48)
let swing = vector(48)
let cm = vector(48)
let idd = vector(48)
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
  alter vb0 dc = $&lev0
  alter vb1 dc = $&lev1
  alter vb2 dc = $&lev2
  alter vb3 dc = $&lev3
  let k = 0
  while k < 3
    let vnow = vset[k]
    alter vvidc dc = $&vnow
    tran 6.25p 12.5n 0 6.25p
    let vd = v(p) - v(n)
    let vc = (v(p) + v(n))/2
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 td=6n
    meas tran tb when vd=0 rise=17 td=6n
    let vdiv = v(ip) - v(in)
    let da = 0
    let db = 0
    meas tran da when vdiv=0 rise=1 td=6n
    meas tran db when vdiv=0 rise=8 td=6n
    let good = (ta gt 0) & (tb gt ta)
    let dgood = 0
    if (da gt 0) & (db gt da)
      let dgood = abs(7*(tb - ta)/(16*(db - da)) - 0.5) lt 0.01
    end
    let fr = 0
    let vmax = 0
    let vmin = 0
    let vcavg = 0
    let iavg = 0
    if good
      let fr = 16/(tb - ta)
      meas tran vmax max vd from=$&ta to=$&tb
      meas tran vmin min vd from=$&ta to=$&tb
      meas tran vcavg avg vc from=$&ta to=$&tb
      meas tran iavg avg vsup#branch from=$&ta to=$&tb
    end
    set tp = $curplot
    set r_good = $&good
    set r_div = $&dgood
    set r_f = $&fr
    set r_max = $&vmax
    set r_min = $&vmin
    set r_cm = $&vcavg
    set r_i = $&iavg
    setplot const
    destroy $tp
    let idx = 3*code + k
    if $r_good
      let freq[idx] = $r_f
      let swing[idx] = ($r_max - $r_min)/2
      let cm[idx] = $r_cm
      let idd[idx] = -$r_i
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
  let d0 = divok[3*code]
  let d1 = divok[3*code+1]
  let d2 = divok[3*code+2]
  echo band $&code: $&f0 $&f1 $&f2 GHz at vi 0.3, vmid, 1.4 V, swing $&s1 V, divider $&d0 $&d1 $&d2
  let code = code + 1
end
alter vvidc dc = $&vmidv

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
  let power_mw = idd[3*lock+1]*vddv*1e3
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_mhz = $&overlap_mhz
  echo tank_cm_v = $&tank_cm
  echo tank_cm_dc_v = $&vtank_dc
  echo vcm_v = $&vcmv
  echo vmid_v = $&vmidv
  echo swing_min_v = $&swing_min
  echo lock_band = $&lock
  echo divider_miscounts = $&divfail
  echo vco_power_mw = $&power_mw
else
  echo band sweep failed in $&failed runs
end

* CONTROL GAINS AND PORT LOAD AT THE LOCK BAND
* The step source moves the control by delta at 0.2 ns. The charge drawn
* through it, averaged over the measured cycles, gives the port capacitance
* with the tank oscillating.
let bit0 = lock - 2*floor(lock/2)
let bit1 = floor(lock/2) - 2*floor(lock/4)
let bit2 = floor(lock/4) - 2*floor(lock/8)
let bit3 = floor(lock/8)
let lev0 = bit0*vddv
let lev1 = bit1*vddv
let lev2 = bit2*vddv
let lev3 = bit3*vddv
alter vb0 dc = $&lev0
alter vb1 dc = $&lev1
alter vb2 dc = $&lev2
alter vb3 dc = $&lev3
let gainf = vector(4)
let gainq = vector(4)
let gfail = 0
let m = 0
while m < 4
  let sgn = 1 - 2*(m - 2*floor(m/2))
  let step = sgn*delta
  let zero = 0
  if m lt 2
    alter @vvpstep[pulse] = [ 0 $&step 0.2n 20p 20p 100n 200n ]
    alter @vvistep[pulse] = [ 0 $&zero 0.2n 20p 20p 100n 200n ]
  else
    alter @vvpstep[pulse] = [ 0 $&zero 0.2n 20p 20p 100n 200n ]
    alter @vvistep[pulse] = [ 0 $&step 0.2n 20p 20p 100n 200n ]
  end
  tran 6.25p 12.5n 0 6.25p
  let vd = v(p) - v(n)
  if m lt 2
    let qport = -integ(vvpstep#branch)
  else
    let qport = -integ(vvistep#branch)
  end
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=17 td=6n
  let good = (ta gt 0) & (tb gt ta)
  let fr = 0
  let qavg = 0
  if good
    let fr = 16/(tb - ta)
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
.endc
.end
