* cdac: differential split top-plate array, cap_cmim units of 2.0 x 2.0 um
* The drawn array (layout/cdac.tcl) replaces estimated wire loads: benches with the
* layout get its extracted netlist, and this schematic holds the units alone.

* one unit: the top plate (PLUS, the upper MIM plate) always faces the top-plate net,
* so the bottom plate's larger substrate capacitance loads the drivers instead
.subckt cdac_unit top bottom
xc top bottom cap_cmim w=2.0u l=2.0u
.ends cdac_unit

* binary groups, every unit its own instance (no m, so each draws its own mismatch)
.subckt cdac_g2 top bottom
x0 top bottom cdac_unit
x1 top bottom cdac_unit
.ends cdac_g2

.subckt cdac_g4 top bottom
x0 top bottom cdac_g2
x1 top bottom cdac_g2
.ends cdac_g4

.subckt cdac_g8 top bottom
x0 top bottom cdac_g4
x1 top bottom cdac_g4
.ends cdac_g8

.subckt cdac_g16 top bottom
x0 top bottom cdac_g8
x1 top bottom cdac_g8
.ends cdac_g16

.subckt cdac_g32 top bottom
x0 top bottom cdac_g16
x1 top bottom cdac_g16
.ends cdac_g32

* one side of the array
* The dummies are the trim. The left node's parasitic raises the residue gain, and so does
* same-side coupling from left to fine (the split switch's off capacitance), so CDum is
* reduced by both. CFD is reduced by the fine node's parasitic, so that the residue gain
* is 8 and the fine node is 8/(3 x gain) of the whole top plate. Units left out of the
* trim sit in the layout with both plates on vcm and do not appear here.
* Trim counts, the same as the trim table of layout/cdac.tcl: CDum 11, CFD 14, Cfb 21.
* They are set on the extracted array with the front end's wire loads, in the whole converter
* (residue and ramp benches).
.subckt cdac_half left fine fbin fbout b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vcm

* CC5, 96 units
xc5a left b9 cdac_g32
xc5b left b9 cdac_g32
xc5c left b9 cdac_g32

* CC4, 48 units
xc4a left b8 cdac_g32
xc4b left b8 cdac_g16

* CDum, 11 of its 16 units
xdla left vcm cdac_g8
xdlb left vcm cdac_g2
xdlc left vcm cdac_unit

* CC3 to CC0, 24 12 6 3 units
xc3a fine b7 cdac_g16
xc3b fine b7 cdac_g8
xc2a fine b6 cdac_g8
xc2b fine b6 cdac_g4
xc1a fine b5 cdac_g4
xc1b fine b5 cdac_g2
xc0a fine b4 cdac_g2
xc0b fine b4 cdac_unit

* CF3 to CF0, 8 4 2 1 units
xf3 fine b3 cdac_g8
xf2 fine b2 cdac_g4
xf1 fine b1 cdac_g2
xf0 fine b0 cdac_unit

* CFD, 14 of its 20 units
xdfa fine vcm cdac_g8
xdfb fine vcm cdac_g4
xdfc fine vcm cdac_g2

* Cfb, 21 of its 24 units, top plate on the summing node
* With this trim and the estimated wires the extracted array gives a residue gain of 8.008,
* 7.967 and 8.071 at typical, slow and fast (residue bench, CI run of 364325e).
xfba fbin fbout cdac_g16
xfbb fbin fbout cdac_g4
xfbc fbin fbout cdac_unit
.ends cdac_half

* vss is the substrate under the array; no device of the schematic reaches it
.subckt cdac left_p left_n fine_p fine_n fbin_p fbin_n fbout_p fbout_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss
xp left_p fine_p fbin_p fbout_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm cdac_half
xn left_n fine_n fbin_n fbout_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm cdac_half
.ends cdac
