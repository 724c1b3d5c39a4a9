* MALUP core pump bench

.param iload=200n fclk=230k gap=0
.param period={1/fclk} edge=20n bbm=15n start=200n

* SUPPLY AND LOAD
vsrc src 0 {vdd}
rsrc src vin 20k
xcore vin phi1_pg phi1_ng phi2_pg phi2_ng vpump 0 p1 p2 malup_core
vport vpump vout 0
cout vout 0 100p
vload vout vsink 0
bload vsink 0 i={iload}*min(1, max(v(vsink), 0)/50m)

* PHASE DRIVES
* Plate 1 starts low and plate 2 high, as the initial conditions below assume.
* Each gate is fed through the output resistance of a malup_drv output stage (4u and 5u at
* L 0.13 um, 23 to 31 kohm at tt and 0.40 V), so the final inverters see real edges.
.param rdrv=25k
.param rise1={start + gap/2} fall1={start + period/2 - gap/2}
.param fall2={start - gap/2} rise2={start + period/2 + gap/2}
vpg1 drive1_pg 0 pulse({vdd} 0 {rise1} {edge} {edge} {fall1 - bbm - edge - rise1 - edge} {period})
vng1 drive1_ng 0 pulse({vdd} 0 {rise1 - bbm - edge} {edge} {edge} {fall1 - rise1 + bbm} {period})
vpg2 drive2_pg 0 pulse(0 {vdd} {fall2 - bbm - edge} {edge} {edge} {rise2 - fall2 + bbm} {period})
vng2 drive2_ng 0 pulse(0 {vdd} {fall2} {edge} {edge} {rise2 - bbm - edge - fall2 - edge} {period})
rpg1 drive1_pg phi1_pg {rdrv}
rng1 drive1_ng phi1_ng {rdrv}
rpg2 drive2_pg phi2_pg {rdrv}
rng2 drive2_ng phi2_ng {rdrv}

* The control block reads the clock frequency from this source, because .param values do not reach it.
vfclk clock_frequency 0 {fclk}

* STEADY-STATE START
* Fit to settled tt runs: each stage adds 0.99 of the pin voltage less 0.4 Iload / (f C),
* and the core draws about 1.1 pC per period besides the pumped current.
* Each stage starts a further 100 mV lower (below), so vout rises into place at every corner and is
* never read high. At ss and 0 C the stages take milliseconds to settle, and from the fit itself vout
* still reads 0.12 V high at 80 kHz after 1.2 ms. Records that want settled tt and ff efficiency set below=0.
.param below=100m
.param vpin={vdd - 20k*(5*iload + 1.1p*fclk)}
.param step={0.99*vpin - 0.4*iload/(14p*fclk) - below}
.ic v(vin)={vpin} v(xcore.s1)={vpin + step} v(xcore.s2)={vpin + 2*step}
+ v(xcore.s3)={vpin + 3*step} v(vout)={vpin + 4*step}
+ v(xcore.a1)={vpin} v(xcore.a2)={vpin + step} v(xcore.a3)={vpin + 2*step} v(xcore.a4)={vpin + 3*step}
+ v(xcore.b1)={vpin + step} v(xcore.b2)={vpin + 2*step} v(xcore.b3)={vpin + 3*step} v(xcore.b4)={vpin + 4*step}

.options method=gear reltol=1e-4
.save v(vin) v(vout) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(clock_frequency) i(vsrc) i(vport) i(vload)
.tran {period/250} {96*period}

.control
run

* MEASUREMENT WINDOW
let clock_period = 1/v(clock_frequency)[0]
let window_end = time[length(time) - 1]
let window_start = window_end - 24*clock_period
let window_middle = window_end - 12*clock_period

* WAVEFORMS
let pin_power = -v(vin)*i(vsrc)
let load_power = v(vout)*i(vload)
let reverse_current = (abs(i(vport)) - i(vport))/2

* AVERAGES
* A failed meas leaves the preset value in place, so every result is checked against it.
let unset = -1e30
let vout_avg = unset
let vout_early = unset
let vout_late = unset
let vin_avg = unset
let s1_avg = unset
let s2_avg = unset
let s3_avg = unset
let iin_avg = unset
let pin_avg = unset
let pout_avg = unset
let reverse_charge = unset
meas tran vout_avg avg v(vout) from=$&window_start to=$&window_end
meas tran vout_early avg v(vout) from=$&window_start to=$&window_middle
meas tran vout_late avg v(vout) from=$&window_middle to=$&window_end
meas tran vin_avg avg v(vin) from=$&window_start to=$&window_end
meas tran s1_avg avg v(xcore.s1) from=$&window_start to=$&window_end
meas tran s2_avg avg v(xcore.s2) from=$&window_start to=$&window_end
meas tran s3_avg avg v(xcore.s3) from=$&window_start to=$&window_end
meas tran iin_avg avg i(vsrc) from=$&window_start to=$&window_end
meas tran pin_avg avg pin_power from=$&window_start to=$&window_end
meas tran pout_avg avg load_power from=$&window_start to=$&window_end
meas tran reverse_charge integ reverse_current from=$&window_start to=$&window_end
let failed = 0
foreach result vout_avg vout_early vout_late vin_avg s1_avg s2_avg s3_avg iin_avg pin_avg pout_avg reverse_charge
  if $result = unset
    echo ERROR: measurement $result failed
    let failed = 1
  end
end
if failed
  quit 1
end

* FIGURES
* vout_drift_mv is the change between the two halves of the window, so a run that has not
* settled from the initial conditions shows up.
let pin_nw = pin_avg*1e9
let efficiency_pct = 100*pout_avg/pin_avg
let iin_na = -iin_avg*1e9
let step1 = s1_avg - vin_avg
let step2 = s2_avg - s1_avg
let step3 = s3_avg - s2_avg
let step4 = vout_avg - s3_avg
let backflow_pc = reverse_charge/24*1e12
let vout_drift_mv = abs(vout_late - vout_early)*1e3
echo vout = $&vout_avg
echo pin_nw = $&pin_nw
echo efficiency_pct = $&efficiency_pct
echo iin_na = $&iin_na
echo vin_pin = $&vin_avg
echo step1 = $&step1
echo step2 = $&step2
echo step3 = $&step3
echo step4 = $&step4
echo backflow_pc = $&backflow_pc
echo vout_drift_mv = $&vout_drift_mv
.endc

.end
