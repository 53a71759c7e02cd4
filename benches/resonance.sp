* resonance: the read-out with the bench resonator at vbias - vref = 2 v
.include benches/resonator.spice
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Vdrv vd 0 dc 2.5 ac 15.8m
Rs vd drv 50
Xres drv x 0 resonator vpol=2
Cpad x 0 1p
Cl z 0 2p
.control
set num_threads=1
ac lin 1 1.45e6 1.45e6
let v145 = mag(v(z))
ac lin 4001 1.5005e6 1.5045e6
let vz_uv = mag(v(z))*1e6
let f_mhz = real(frequency)/1e6
meas ac peak_uv max vz_uv
* the frequency of the largest point (a meas 'when' cannot find a maximum)
let imax = 0
let k = 1
while k < length(vz_uv)
  if vz_uv[k] > vz_uv[imax]
    let imax = k
  end
  let k = k + 1
end
let f_peak_mhz = f_mhz[imax]
echo "f_peak_mhz = $&f_peak_mhz"
let rise_db = 20*log10(peak_uv/(1e6*ac1.v145))
echo "rise_db = $&rise_db"
wrdata resonance_z.dat v(z)
.endc
.end
