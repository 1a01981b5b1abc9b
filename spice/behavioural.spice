* BEHAVIOURAL STAND-INS
* Used only to bring the loop up block by block and, as pll_osc_phase, in the settling run's substitute
* where the whole transistor deck would not fit its CPU budget. Never part of the IP's netlist.

* OSCILLATOR AND DIVIDERS IN THE PHASE DOMAIN
* A quadrature pair at f_vco/64 carries the phase, so no node ever holds the unbounded phase itself.
* cnt_clk follows x, and fb follows x*y at twice that rate. theta0 sets the phase at time zero.
.subckt pll_osc_phase vdd vss vctrl fb cnt_clk params: f0=5e9 v0=0.6 kvco=280e6 theta0=0 gain=40 rout=200 cout=5f
bx vss x i = 2*pi*(f0 + kvco*(v(vctrl, vss) - v0))/64 * (-v(y)) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x)
by vss y i = 2*pi*(f0 + kvco*(v(vctrl, vss) - v0))/64 * v(x) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y)
cx x vss 1 ic={cos(theta0)}
cy y vss 1 ic={sin(theta0)}
bfb fbi vss v = v(vdd, vss)/2*(1 + tanh(gain*2*v(x)*v(y)))
bcnt cnti vss v = v(vdd, vss)/2*(1 + tanh(gain*v(x)))
rfb fbi fb {rout}
cfb fb vss {cout}
rcnt cnti cnt_clk {rout}
ccnt cnt_clk vss {cout}
.ends pll_osc_phase

* PHASE-FREQUENCY DETECTOR
.subckt pll_pfd_b vdd vss ref fb up upb dn dnb params: overlap=150p
aref [ref fb] [dref dfb] pfd_adc
ahigh one pfd_high
alow zero pfd_low
aup one dref zero rst up_d upb_d pfd_dff
adn one dfb zero rst dn_d dnb_d pfd_dff
aand [up_d dn_d] rst0 pfd_and
adelay rst0 rst pfd_delay
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_dff d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and d_and (rise_delay=1p fall_delay=1p)
.model pfd_delay d_buffer (rise_delay={overlap} fall_delay=1p)
.model pfd_dac dac_bridge (out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends pll_pfd_b

* CHARGE PUMP
* I_cp = (5 + icp) * 5 uA, as the transistor pump
.subckt pll_cp_b vdd vss ib cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out
rib ib vss 10k
bpump vss out i = 5u * (1 + tanh(40*(v(cp_en, vss) - 0.6)))/2 * (5 + 16*(1 + tanh(40*(v(icp4, vss) - 0.6)))/2 + 8*(1 + tanh(40*(v(icp3, vss) - 0.6)))/2
+ + 4*(1 + tanh(40*(v(icp2, vss) - 0.6)))/2 + 2*(1 + tanh(40*(v(icp1, vss) - 0.6)))/2 + (1 + tanh(40*(v(icp0, vss) - 0.6)))/2) * (v(up, vss) - v(dn, vss))/v(vdd, vss)
.ends pll_cp_b
