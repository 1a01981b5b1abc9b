* Resistive stand-ins for the kit's devices, so that the scan's deck runs without the kit
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rdg d g 1meg
rgs g s 1meg
rsb s b 1meg
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rdg d g 1meg
rgs g s 1meg
rsb s b 1meg
.ends sg13_lv_pmos
