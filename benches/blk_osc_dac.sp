* blk_osc_dac: osc_dac alone, the code swept at each range, the square into the bias tee
.include benches/resonator.spice
.param ibias=10u
.param cpad=1p
Vdd vdd 0 {vdd}

* bias lines as the read-out makes them
Iref pb 0 {ibias}
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNBP nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* logic lines at vdd, 0.15 ns edges
Vci ci 0 dc 1 pulse(0 1 20n 0.15n 0.15n 333.18n 666.67n)
Bi i 0 v=v(ci)*v(vdd)
Vcode code 0 0
Vr1 r1 0 0
Vr0 r0 0 0
Bd9 d9 0 v=v(vdd)*(floor((v(code)+0.5)/512) - 2*floor((v(code)+0.5)/1024))
Bd8 d8 0 v=v(vdd)*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
Bd7 d7 0 v=v(vdd)*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
Bd6 d6 0 v=v(vdd)*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bd5 d5 0 v=v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bd4 d4 0 v=v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bd3 d3 0 v=v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bd2 d2 0 v=v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bd1 d1 0 v=v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bd0 d0 0 v=v(vdd)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Brng1 rng1 0 v=v(r1)*v(vdd)
Brng0 rng0 0 v=v(r0)*v(vdd)

Vsup vdd vddc 0
X1 vddc 0 i d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 rng1 rng0 drv nb osc_dac

* pad and bias tee into the resonator at 2 v
Cpad drv 0 {cpad}
Ctee drv e 100p
Rtee e vpol 10meg
Vpol vpol 0 2.5
Xres e x 0 resonator vpol=2
Vx x 0 0.5

.options reltol=1e-5 abstol=1e-14 vntol=1e-10
.control
set num_threads=1
set numdgt=10
set appendwrite

* full sweep at 10 mv
dc vcode 0 1023 1 vci 0 1 1
let vd = v(drv)
let amp = vd[1024,2047] - vd[0,1023]
wrdata sweep_0.dat amp
destroy all

* msb edges at 2 and 0.33 mv
let range = 1
while range <= 2
  let r1 = floor(range/2)
  let r0 = range - 2*r1
  alter vr1 dc = $&r1
  alter vr0 dc = $&r0
  let k = 0
  while k <= 32
    let first = 32*k - 1
    let last = 32*k
    if k = 0
      let first = 0
    end
    if k = 32
      let first = 1023
      let last = 1023
    end
    let n = last - first + 1
    dc vcode $&first $&last 1 vci 0 1 1
    let vd = v(drv)
    let amp = vd[n,2*n-1] - vd[0,n-1]
    if range = 1
      wrdata sweep_1.dat amp
    else
      wrdata sweep_2.dat amp
    end
    destroy all
    let k = k + 1
  end
  let range = range + 1
end
alter vr1 dc = 0
alter vr0 dc = 0

* square at 10 mv
alter vcode dc = 1023
tran 20p 1.4u 0 0.2n
meas tran vlow avg v(drv) from=600n to=680n
meas tran vhigh avg v(drv) from=900n to=1000n
let v10 = vlow + 0.1*(vhigh - vlow)
let v50 = vlow + 0.5*(vhigh - vlow)
let v90 = vlow + 0.9*(vhigh - vlow)
meas tran t10r when v(drv)=v10 rise=1 from=680n to=720n
meas tran t90r when v(drv)=v90 rise=1 from=680n to=720n
meas tran t50r when v(drv)=v50 rise=1 from=680n to=720n
meas tran t90f when v(drv)=v90 fall=1 from=1013n to=1060n
meas tran t10f when v(drv)=v10 fall=1 from=1013n to=1060n
meas tran t50f when v(drv)=v50 fall=1 from=1013n to=1060n
meas tran isup avg i(vsup) from=686.67n to=1353.33n
let rise_ns = 1e9*(t90r - t10r)
let fall_ns = 1e9*(t10f - t90f)
let delay_1023_ns = 1e9*(t50r - 686.745n)
let delay_fall_1023_ns = 1e9*(t50f - 1020.075n)
let idd_ua = 1e6*isup
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_1023_ns = $&delay_1023_ns"
echo "delay_fall_1023_ns = $&delay_fall_1023_ns"
echo "idd_ua = $&idd_ua"
destroy all

* square at one msb unit
alter vcode dc = 32
tran 20p 1.4u 0 0.2n
meas tran vlow avg v(drv) from=600n to=680n
meas tran vhigh avg v(drv) from=900n to=1000n
let v50 = vlow + 0.5*(vhigh - vlow)
meas tran t50r when v(drv)=v50 rise=1 from=680n to=720n
meas tran t50f when v(drv)=v50 fall=1 from=1013n to=1060n
let delay_32_ns = 1e9*(t50r - 686.745n)
let delay_fall_32_ns = 1e9*(t50f - 1020.075n)
echo "delay_32_ns = $&delay_32_ns"
echo "delay_fall_32_ns = $&delay_fall_32_ns"
.endc
.end
