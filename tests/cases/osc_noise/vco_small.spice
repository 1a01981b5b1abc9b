.subckt pll_vco vdd vss ib vctrl outp outn
XMPT tail ib vdd vdd sg13_lv_pmos w=160u l=0.2u ng=40 m=1
XMP1 outp outn tail tail sg13_lv_pmos w=50u l=0.13u ng=25 m=1
XMN1 outp outn vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
XRTA vdd tap2 vss rppd w=0.5u l=200u m=1 b=0
XRTB tap2 tap1 vss rppd w=0.5u l=200u m=1 b=0
XRTD vdd tap3 vss rppd w=0.5u l=290u m=1 b=0
XRV1P g1p tap1 vss rppd w=0.5u l=40u m=1 b=0
XRV1N g1n tap1 vss rppd w=0.5u l=40u m=1 b=0
XRV2P g2p tap2 vss rppd w=0.5u l=40u m=1 b=0
XRV2N g2n tap2 vss rppd w=0.5u l=40u m=1 b=0
XRV3P g3p tap3 vss rppd w=0.5u l=40u m=1 b=0
XRV3N g3n tap3 vss rppd w=0.5u l=40u m=1 b=0
.ends
