* Capacitor DAC, one side

.subckt cdac top up1 dn1 up2 dn2 up3 dn3 up4 dn4 up5 dn5 upc dnc vrefp vcm vrefn vdd vss

* Binary array of 2.85 x 2.85 um MIM units, top plate (c0) to the comparator
xc1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=32 m=32
xc2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=16 m=16
xc3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=8 m=8
xc4 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=4 m=4
xc5 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=2 m=2
xcc top botc sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 mult=1 m=1

* Bottom-plate switches, one cell per eight units
xs1 bot1 up1 dn1 vrefp vcm vrefn vdd vss dac_switch m=4
xs2 bot2 up2 dn2 vrefp vcm vrefn vdd vss dac_switch m=2
xs3 bot3 up3 dn3 vrefp vcm vrefn vdd vss dac_switch m=1
xs4 bot4 up4 dn4 vrefp vcm vrefn vdd vss dac_switch m=1
* b4, b5 and the calibration cap take the same cell as b3, which only settles them faster
xs5 bot5 up5 dn5 vrefp vcm vrefn vdd vss dac_switch m=1
xsc botc upc dnc vrefp vcm vrefn vdd vss dac_switch m=1

* Metal3 bottom plates to substrate, estimate: 12.4 aF/um2 and 41 aF/um of plate edge
cb1 bot1 vss 10.5f
cb2 bot2 vss 5.6f
cb3 bot3 vss 3.1f
cb4 bot4 vss 1.8f
cb5 bot5 vss 1.2f
cbc botc vss 0.74f

* Wire estimates: switch to plate on metal2, about 56 um each
cw1 bot1 vss 4.2f
cw2 bot2 vss 4.2f
cw3 bot3 vss 4.2f
cw4 bot4 vss 4.2f
cw5 bot5 vss 4.2f
cwc botc vss 4.2f

* Wire estimate: metal4 top-plate strap and route to sampler and comparator, about 140 um
cwt top vss 11f

.ends cdac
