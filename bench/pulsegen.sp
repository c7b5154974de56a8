* pulsegen timing bench
vdd vdd 0 {vdd}

x1 vdd 0 ref div cal clkref chg dvc shr cmp rst pulsegen

* sources, 15 ps edges behind 50 ohm
* REF rises at 0.5 ns and every 4 ns after. DIV is in step with REF in cycles 0 and 1, 100 ps late in
* cycle 2 and follows REF in cycle 3 (CAL high, DIV ignored). It stays low in cycle 4 to give the timeout.
vref refsource 0 pulse(0 {vdd} 0.5n 15p 15p 1.985n 4n)
rref refsource ref 50
vdiv divsource 0 pwl(0 0 0.5n 0 0.515n {vdd} 2.5n {vdd} 2.515n 0
+ 4.5n 0 4.515n {vdd} 6.5n {vdd} 6.515n 0
+ 8.6n 0 8.615n {vdd} 10.6n {vdd} 10.615n 0
+ 12.5n 0 12.515n {vdd} 14.5n {vdd} 14.515n 0)
rdiv divsource div 50
vcal calsource 0 pwl(0 0 11n 0 11.015n {vdd} 15n {vdd} 15.015n 0)
rcal calsource cal 50

* loads
Nloadp chgload chg vdd vdd pmos_rvt nfin=4 $ chgsrc input inverter
Nloadn chgload chg 0 0 nmos_rvt nfin=4 $ chgsrc input inverter
cchgload chgload 0 0.5f
cdvc dvc 0 5f
cshr shr 0 5f
crst rst 0 5f
ccmp cmp 0 3f
cclkref clkref 0 1f

* Start from zero, not an operating point. At ff -40 C the off-state stacks leave nodes with almost no
* conductance, and the DC solution fails.
.tran 2p 17.3n uic
.csparam half={vdd/2}

.control
set echo_precision=4
run

* Every measure starts from -1, so one that fails leaves a value that the checks below catch.
let tstop = 17.3e-9
let tlast = time[length(time)-1]
let tref1 = -1
let tfall1 = -1
let tref2 = -1
let tdiv1 = -1
let tchgon1 = -1
let tchgoff1 = -1
let tdvcon = -1
let tshron = -1
let tshroff = -1
let tcmp = -1
let trston = -1
let tdvcoff = -1
let trstoff = -1
let tclkref = -1
let tref2b = -1
let tdiv2 = -1
let tchgon2 = -1
let tchgoff2 = -1
let tref3 = -1
let tchgon3 = -1
let tchgoff3 = -1
let tref4 = -1
let tchgoff4 = -1

* cycle 1, in step
meas tran tref1 when v(ref)=half rise=1 from=4.3n
meas tran tfall1 when v(ref)=half fall=1 from=4.3n
meas tran tref2 when v(ref)=half rise=1 from=7n
meas tran tdiv1 when v(div)=half rise=1 from=4.3n
meas tran tchgon1 when v(chg)=half rise=1 from=4.3n
meas tran tchgoff1 when v(chg)=half fall=1 from=4.3n
meas tran tdvcon when v(dvc)=half rise=1 from=4.3n
meas tran tshron when v(shr)=half rise=1 from=4.3n
meas tran tshroff when v(shr)=half fall=1 from=4.3n
meas tran tcmp when v(cmp)=half rise=1 from=4.3n
meas tran trston when v(rst)=half rise=1 from=4.3n
meas tran tdvcoff when v(dvc)=half fall=1 from=4.3n
meas tran trstoff when v(rst)=half fall=1 from=4.3n
meas tran tclkref when v(clkref)=half rise=1 from=4.3n

* cycle 2, DIV 100 ps late
meas tran tref2b when v(ref)=half rise=1 from=8.3n
meas tran tdiv2 when v(div)=half rise=1 from=8.3n
meas tran tchgon2 when v(chg)=half rise=1 from=8.3n
meas tran tchgoff2 when v(chg)=half fall=1 from=8.3n

* cycle 3, CAL high
meas tran tref3 when v(ref)=half rise=1 from=12.3n
meas tran tchgon3 when v(chg)=half rise=1 from=12.3n
meas tran tchgoff3 when v(chg)=half fall=1 from=12.3n

* cycle 4, DIV missing
meas tran tref4 when v(ref)=half rise=1 from=16.3n
meas tran tchgoff4 when v(chg)=half fall=1 from=16.3n

* validity
let valid = 1
if tlast < tstop - 1e-12
  let valid = 0
  echo "transient stopped early"
end
let times = vector(23)
let times[0] = tref1
let times[1] = tfall1
let times[2] = tref2
let times[3] = tdiv1
let times[4] = tchgon1
let times[5] = tchgoff1
let times[6] = tdvcon
let times[7] = tshron
let times[8] = tshroff
let times[9] = tcmp
let times[10] = trston
let times[11] = tdvcoff
let times[12] = trstoff
let times[13] = tclkref
let times[14] = tref2b
let times[15] = tdiv2
let times[16] = tchgon2
let times[17] = tchgoff2
let times[18] = tref3
let times[19] = tchgon3
let times[20] = tchgoff3
let times[21] = tref4
let times[22] = tchgoff4
if vecmin(times) < 0
  let valid = 0
  echo "a measure failed"
end

* figures
let window_ps = -1
let tmid_ps = -1
let slope = -1
let cal_skew_ps = -1
let timeout_ps = -1
let t_chg_on_ps = -1
let t_dvc_ps = -1
let t_shr_on_ps = -1
let t_shr_off_ps = -1
let t_cmp_ps = -1
let t_rst_on_ps = -1
let t_dvc_off_ps = -1
let t_rst_off_ps = -1
let t_clkref_ps = -1
let margin_pct = -100
if valid > 0
  let window_ps = (tchgoff1 - tchgon1)*1e12
  let tmid_ps = ((tchgoff2 - tchgon2) - (tdiv2 - tref2b))*1e12
  let slope = ((tchgoff2 - tchgon2) - (tchgoff1 - tchgon1))/((tdiv2 - tref2b) - (tdiv1 - tref1))
  let cal_skew_ps = (tchgoff3 - tchgon3)*1e12 - window_ps
  let timeout_ps = (tchgoff4 - tref4)*1e12
  let t_chg_on_ps = (tchgon1 - tref1)*1e12
  let t_dvc_ps = (tdvcon - tref1)*1e12
  let t_shr_on_ps = (tshron - tref1)*1e12
  let t_shr_off_ps = (tshroff - tref1)*1e12
  let t_cmp_ps = (tcmp - tref1)*1e12
  let t_rst_on_ps = (trston - tref1)*1e12
  let t_dvc_off_ps = (tdvcoff - tref1)*1e12
  let t_rst_off_ps = (trstoff - tref1)*1e12
  let t_clkref_ps = (tclkref - tref1)*1e12

* Event times from REF rising, each with its source edge. The longest CHG (timeout) stands for the
* CHG end, and the DIV-made end at dt = 0 is checked against DVC on its own.
  let tf = tfall1 - tref1
  let event = vector(10)
  let source = 0*vector(10)
  let event[0] = tchgon1 - tref1
  let event[1] = tchgoff4 - tref4
  let event[2] = tdvcon - tref1
  let event[3] = tshron - tref1
  let event[4] = tshroff - tref1
  let event[5] = tcmp - tref1
  let source[5] = tf
  let event[6] = trston - tref1
  let source[6] = tf
  let event[7] = tdvcoff - tref1
  let source[7] = tf
  let event[8] = trstoff - tref1
  let source[8] = tf
  let event[9] = tref2 - tref1
  let source[9] = tref2 - tref1
  let scaled = source + 1.32*(event - source)
  let margin_pct = 1e3
  let k = 0
  repeat 9
    let nominal = event[k+1] - event[k]
    let grown = scaled[k+1] - scaled[k]
    let pct = -100
    if nominal > 0
      let pct = 100*grown/nominal
    end
    if pct < margin_pct
      let margin_pct = pct
    end
    let k = k + 1
  end
  let nominal = tdvcon - tchgoff1
  let grown = (tdvcon - tref1)*1.32 - (tdiv1 - tref1) - 1.32*(tchgoff1 - tdiv1)
  let pct = -100
  if nominal > 0
    let pct = 100*grown/nominal
  end
  if pct < margin_pct
    let margin_pct = pct
  end
end

* report
echo "valid = $&valid"
echo "margin_pct = $&margin_pct"
echo "window_ps = $&window_ps"
echo "tmid_ps = $&tmid_ps"
echo "window_slope = $&slope"
echo "cal_skew_ps = $&cal_skew_ps"
echo "timeout_ps = $&timeout_ps"
echo "t_chg_on_ps = $&t_chg_on_ps"
echo "t_dvc_ps = $&t_dvc_ps"
echo "t_shr_on_ps = $&t_shr_on_ps"
echo "t_shr_off_ps = $&t_shr_off_ps"
echo "t_cmp_ps = $&t_cmp_ps"
echo "t_rst_on_ps = $&t_rst_on_ps"
echo "t_dvc_off_ps = $&t_dvc_off_ps"
echo "t_rst_off_ps = $&t_rst_off_ps"
echo "t_clkref_ps = $&t_clkref_ps"
.endc

.end
