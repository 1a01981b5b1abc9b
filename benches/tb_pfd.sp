* pll_pfd phase transfer, overlap and frequency detection, loaded by pll_cp
.param period=6.4n edge=30p t0=1n

* REFERENCE BUFFER AND DIVIDER OUTPUT STAGE
.subckt drive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* PUMP AND ITS BIAS
* Each PFD drives its own pll_cp at code 6 with cp_en high, output held at mid-supply.
.subckt cell ref_src fb_src up upb dn dnb vdd vpfd vss out
xref ref_src ref vdd vss drive
xfb fb_src fb vdd vss drive
xpfd vpfd vss ref fb up upb dn dnb pll_pfd
* about 10 uA from vdd through a kit resistor, since pll_bias needs 0.5 us to start and the run is 52 ns
xrib vdd ib vss rppd w=1e-6 l=280e-6 b=0 m=1
xcp vdd vss ib vdd up upb dn dnb vss vss vdd vdd vss out pll_cp
.ends

* The run starts from the operating point, so the pump's bias and dump nodes start settled. The flops'
* dynamic nodes have no DC state and are set idle there.
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}

* STIMULI
* Rising edges reach the PFD near t0 + k*period, plus the offset on fb.
.param w={period/2-edge}
vref rs 0 pulse(0 {vdd} {t0-edge} {edge} {edge} {w} {period})
vf0 f0 0 pulse(0 {vdd} {t0-edge} {edge} {edge} {w} {period})
vfp5 fp5 0 pulse(0 {vdd} {t0-edge+5p} {edge} {edge} {w} {period})
vfm5 fm5 0 pulse(0 {vdd} {t0-edge-5p} {edge} {edge} {w} {period})
vfp20 fp20 0 pulse(0 {vdd} {t0-edge+20p} {edge} {edge} {w} {period})
vfm20 fm20 0 pulse(0 {vdd} {t0-edge-20p} {edge} {edge} {w} {period})
vfp100 fp100 0 pulse(0 {vdd} {t0-edge+100p} {edge} {edge} {w} {period})
vfm100 fm100 0 pulse(0 {vdd} {t0-edge-100p} {edge} {edge} {w} {period})
vfslow fslow 0 pulse(0 {vdd} {t0-edge} {edge} {edge} {period/1.6-edge} {period/0.8})
vffast ffast 0 pulse(0 {vdd} {t0-edge} {edge} {edge} {period/2.4-edge} {period/1.2})

* ONE PFD PER CASE
vout0 out0 0 {vdd/2}
voutp5 outp5 0 {vdd/2}
voutm5 outm5 0 {vdd/2}
voutp20 outp20 0 {vdd/2}
voutm20 outm20 0 {vdd/2}
voutp100 outp100 0 {vdd/2}
voutm100 outm100 0 {vdd/2}
voutslow outslow 0 {vdd/2}
voutfast outfast 0 {vdd/2}
x0 rs f0 up0 upb0 dn0 dnb0 vdd vpfd 0 out0 cell
xp5 rs fp5 upp5 upbp5 dnp5 dnbp5 vdd vdd 0 outp5 cell
xm5 rs fm5 upm5 upbm5 dnm5 dnbm5 vdd vdd 0 outm5 cell
xp20 rs fp20 upp20 upbp20 dnp20 dnbp20 vdd vdd 0 outp20 cell
xm20 rs fm20 upm20 upbm20 dnm20 dnbm20 vdd vdd 0 outm20 cell
xp100 rs fp100 upp100 upbp100 dnp100 dnbp100 vdd vdd 0 outp100 cell
xm100 rs fm100 upm100 upbm100 dnm100 dnbm100 vdd vdd 0 outm100 cell
xslow rs fslow upslow upbslow dnslow dnbslow vdd vdd 0 outslow cell
xfast rs ffast upfast upbfast dnfast dnbfast vdd vdd 0 outfast cell

.ic v(x0.xpfd.qu)={vdd} v(x0.xpfd.qd)={vdd} v(x0.xpfd.xu)={vdd} v(x0.xpfd.xd)={vdd}
.ic v(xp5.xpfd.qu)={vdd} v(xp5.xpfd.qd)={vdd} v(xp5.xpfd.xu)={vdd} v(xp5.xpfd.xd)={vdd}
.ic v(xm5.xpfd.qu)={vdd} v(xm5.xpfd.qd)={vdd} v(xm5.xpfd.xu)={vdd} v(xm5.xpfd.xd)={vdd}
.ic v(xp20.xpfd.qu)={vdd} v(xp20.xpfd.qd)={vdd} v(xp20.xpfd.xu)={vdd} v(xp20.xpfd.xd)={vdd}
.ic v(xm20.xpfd.qu)={vdd} v(xm20.xpfd.qd)={vdd} v(xm20.xpfd.xu)={vdd} v(xm20.xpfd.xd)={vdd}
.ic v(xp100.xpfd.qu)={vdd} v(xp100.xpfd.qd)={vdd} v(xp100.xpfd.xu)={vdd} v(xp100.xpfd.xd)={vdd}
.ic v(xm100.xpfd.qu)={vdd} v(xm100.xpfd.qd)={vdd} v(xm100.xpfd.xu)={vdd} v(xm100.xpfd.xd)={vdd}
.ic v(xslow.xpfd.qu)={vdd} v(xslow.xpfd.qd)={vdd} v(xslow.xpfd.xu)={vdd} v(xslow.xpfd.xd)={vdd}
.ic v(xfast.xpfd.qu)={vdd} v(xfast.xpfd.qd)={vdd} v(xfast.xpfd.xu)={vdd} v(xfast.xpfd.xd)={vdd}

.option method=trap
.tran 2p {t0+8*period} 0 10p

* Times below follow t0 = 1 ns and period = 6.4 ns.
.control
run
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let hi = 0.9*supply
let lo = 0.1*supply
let start = 1n + 3*6.4n - 1n
let stop = start + 4*6.4n
let at = 1n + 5*6.4n - 1n

* WIDTH DIFFERENCES OVER FOUR CYCLES
* width_diff is UP minus DN. width_diff_main is UP minus DNB low, the pair that pll_cp
* steers its main switches with. pump_charge is the charge the pump takes from out per cycle,
* over the same four cycles, and pump_settle the change of that charge from the first two to the last two.
let half_way = start + 2*6.4n
foreach case p5 m5 p20 m20 p100 m100 0
  let diff = v(up$case) - v(dn$case)
  meas tran charge_$case integ diff from=$&start to=$&stop
  let width_diff_$case = charge_$case/(4*supply)
  let diff = v(up$case) - supply + v(dnb$case)
  meas tran main_$case integ diff from=$&start to=$&stop
  let width_diff_main_$case = main_$case/(4*supply)
  meas tran pump_$case integ i(vout$case) from=$&start to=$&stop
  meas tran early_$case integ i(vout$case) from=$&start to=$&half_way
  let pump_charge_$case = pump_$case/4
  let pump_settle_$case = (pump_$case - 2*early_$case)/2
end

* OVERLAP AND SKEW AT ZERO OFFSET
meas tran up_on when v(up0)=$&half rise=1 td=$&at
meas tran up_off when v(up0)=$&half fall=1 td=$&at
meas tran dn_on when v(dn0)=$&half rise=1 td=$&at
meas tran dn_off when v(dn0)=$&half fall=1 td=$&at
meas tran upb_on when v(upb0)=$&half fall=1 td=$&at
meas tran upb_off when v(upb0)=$&half rise=1 td=$&at
compose ends values $&up_off $&dn_off
compose starts values $&up_on $&dn_on
let overlap = vecmin(ends) - vecmax(starts)
let skew_on = upb_on - up_on
let skew_off = upb_off - up_off

* ALL FOUR SWITCH GATES WITHIN 10 % OF THEIR RAIL
meas tran up_full_on when v(up0)=$&hi rise=1 td=$&at
meas tran up_full_off when v(up0)=$&hi fall=1 td=$&at
meas tran dn_full_on when v(dn0)=$&hi rise=1 td=$&at
meas tran dn_full_off when v(dn0)=$&hi fall=1 td=$&at
meas tran upb_full_on when v(upb0)=$&lo fall=1 td=$&at
meas tran upb_full_off when v(upb0)=$&lo rise=1 td=$&at
meas tran dnb_full_on when v(dnb0)=$&lo fall=1 td=$&at
meas tran dnb_full_off when v(dnb0)=$&lo rise=1 td=$&at
compose ends values $&up_full_off $&dn_full_off $&upb_full_off $&dnb_full_off
compose starts values $&up_full_on $&dn_full_on $&upb_full_on $&dnb_full_on
let full_on = vecmin(ends) - vecmax(starts)

* FREQUENCY DETECTION
meas tran up_slow avg v(upslow) from=5n to=52n
meas tran dn_slow avg v(dnslow) from=5n to=52n
meas tran up_fast avg v(upfast) from=5n to=52n
meas tran dn_fast avg v(dnfast) from=5n to=52n
let up_share_slow = up_slow/(up_slow + dn_slow)
let dn_share_fast = dn_fast/(up_fast + dn_fast)

* PFD SUPPLY, ZERO-OFFSET CASE
meas tran pfd_current avg i(vpfd) from=$&start to=$&stop
let pfd_power = -pfd_current*supply

print width_diff_p5 width_diff_m5 width_diff_p20 width_diff_m20 width_diff_p100 width_diff_m100 width_diff_0
print width_diff_main_p5 width_diff_main_m5 width_diff_main_p20 width_diff_main_m20 width_diff_main_p100 width_diff_main_m100 width_diff_main_0
print pump_charge_p5 pump_charge_m5 pump_charge_p20 pump_charge_m20 pump_charge_p100 pump_charge_m100 pump_charge_0
print pump_settle_p5 pump_settle_m5 pump_settle_p20 pump_settle_m20 pump_settle_p100 pump_settle_m100 pump_settle_0
print overlap skew_on skew_off full_on up_share_slow dn_share_fast pfd_power
.endc
