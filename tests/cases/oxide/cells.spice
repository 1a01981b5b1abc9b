* Two stand-in cells for the thin-oxide scan, with sg13_lv devices at three levels
.subckt stressed top
* the drain sits on a node of the cell's own
xm1 inner top 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vinner inner 0 dc 0.5
.ends stressed

.subckt pair a b
+ c
xleft a stressed
xright c
+ stressed
xp1 a b c c sg13_lv_pmos w = 2u l=0.13u
rload a b 10k
.ends pair
