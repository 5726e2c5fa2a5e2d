* pigvolt_core

.subckt pigvolt_core vdd vss vref vbase casc out1 pgate emitter t3 t2 t1 t0 r2top

* pmos mirror
* 240 um2 a device holds the threshold offset near 2 mV at the bases. Each device is two
* fingers drawn in the order dummy, 1, 2, 2, 1, dummy.
xmp1a pgate pgate vdd vdd sg13_hv_pmos w=10u l=12u
xmp1b pgate pgate vdd vdd sg13_hv_pmos w=10u l=12u
xmp2a out1 pgate vdd vdd sg13_hv_pmos w=10u l=12u
xmp2b out1 pgate vdd vdd sg13_hv_pmos w=10u l=12u
xmpd1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=12u
xmpd2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=12u

* nmos cascodes
* long enough that out1 sees tens of megohms
xmn1 pgate casc c1 vss sg13_hv_nmos w=4u l=2u
xmn2 out1 casc c2 vss sg13_hv_nmos w=4u l=2u

* npn array, 8 by 8 with a dummy ring
* Every unit is its own instance so that the kit's 10% area draw averages down, and
* selft=0 is set on each because the thermal node stalls at zero current when cold.
* row 1 and row 8 are dummies, columns 1 and 8 likewise
* rows 2 to 7: Q2 around a 2 by 2 Q1 centre (rows 4 and 5, columns 4 and 5)
xq1a c1 vbase emitter vss npn13G2 selft=0
xq1b c1 vbase emitter vss npn13G2 selft=0
xq1c c1 vbase emitter vss npn13G2 selft=0
xq1d c1 vbase emitter vss npn13G2 selft=0

xq2a c2 vbase emitter2 vss npn13G2 selft=0
xq2b c2 vbase emitter2 vss npn13G2 selft=0
xq2c c2 vbase emitter2 vss npn13G2 selft=0
xq2d c2 vbase emitter2 vss npn13G2 selft=0
xq2e c2 vbase emitter2 vss npn13G2 selft=0
xq2f c2 vbase emitter2 vss npn13G2 selft=0
xq2g c2 vbase emitter2 vss npn13G2 selft=0
xq2h c2 vbase emitter2 vss npn13G2 selft=0
xq2i c2 vbase emitter2 vss npn13G2 selft=0
xq2j c2 vbase emitter2 vss npn13G2 selft=0
xq2k c2 vbase emitter2 vss npn13G2 selft=0
xq2l c2 vbase emitter2 vss npn13G2 selft=0
xq2m c2 vbase emitter2 vss npn13G2 selft=0
xq2n c2 vbase emitter2 vss npn13G2 selft=0
xq2o c2 vbase emitter2 vss npn13G2 selft=0
xq2p c2 vbase emitter2 vss npn13G2 selft=0
xq2q c2 vbase emitter2 vss npn13G2 selft=0
xq2r c2 vbase emitter2 vss npn13G2 selft=0
xq2s c2 vbase emitter2 vss npn13G2 selft=0
xq2t c2 vbase emitter2 vss npn13G2 selft=0
xq2u c2 vbase emitter2 vss npn13G2 selft=0
xq2v c2 vbase emitter2 vss npn13G2 selft=0
xq2w c2 vbase emitter2 vss npn13G2 selft=0
xq2x c2 vbase emitter2 vss npn13G2 selft=0
xq2y c2 vbase emitter2 vss npn13G2 selft=0
xq2z c2 vbase emitter2 vss npn13G2 selft=0
xq2aa c2 vbase emitter2 vss npn13G2 selft=0
xq2ab c2 vbase emitter2 vss npn13G2 selft=0
xq2ac c2 vbase emitter2 vss npn13G2 selft=0
xq2ad c2 vbase emitter2 vss npn13G2 selft=0
xq2ae c2 vbase emitter2 vss npn13G2 selft=0
xq2af c2 vbase emitter2 vss npn13G2 selft=0

* dummy ring, all terminals on vss
xqd01 vss vss vss vss npn13G2 selft=0
xqd02 vss vss vss vss npn13G2 selft=0
xqd03 vss vss vss vss npn13G2 selft=0
xqd04 vss vss vss vss npn13G2 selft=0
xqd05 vss vss vss vss npn13G2 selft=0
xqd06 vss vss vss vss npn13G2 selft=0
xqd07 vss vss vss vss npn13G2 selft=0
xqd08 vss vss vss vss npn13G2 selft=0
xqd09 vss vss vss vss npn13G2 selft=0
xqd10 vss vss vss vss npn13G2 selft=0
xqd11 vss vss vss vss npn13G2 selft=0
xqd12 vss vss vss vss npn13G2 selft=0
xqd13 vss vss vss vss npn13G2 selft=0
xqd14 vss vss vss vss npn13G2 selft=0
xqd15 vss vss vss vss npn13G2 selft=0
xqd16 vss vss vss vss npn13G2 selft=0
xqd17 vss vss vss vss npn13G2 selft=0
xqd18 vss vss vss vss npn13G2 selft=0
xqd19 vss vss vss vss npn13G2 selft=0
xqd20 vss vss vss vss npn13G2 selft=0
xqd21 vss vss vss vss npn13G2 selft=0
xqd22 vss vss vss vss npn13G2 selft=0
xqd23 vss vss vss vss npn13G2 selft=0
xqd24 vss vss vss vss npn13G2 selft=0
xqd25 vss vss vss vss npn13G2 selft=0
xqd26 vss vss vss vss npn13G2 selft=0
xqd27 vss vss vss vss npn13G2 selft=0
xqd28 vss vss vss vss npn13G2 selft=0

* resistors
* One unit strip (w=1u, l=17.5u, near 25 kohm) builds every resistor, so that the
* ratios R2/R1 and Ra/Rb hold over the sheet and temperature corners.

* r1, 5 units
xr1a emitter2 r1n1 vss rhigh w=1u l=17.5u
xr1b r1n1 r1n2 vss rhigh w=1u l=17.5u
xr1c r1n2 r1n3 vss rhigh w=1u l=17.5u
xr1d r1n3 r1n4 vss rhigh w=1u l=17.5u
xr1e r1n4 emitter vss rhigh w=1u l=17.5u

* r2 trim string at the emitter end
* Segments from the emitter down are 16, 8, 4, 2 and 1 steps of a quarter unit.
xr2t4a emitter t4a vss rhigh w=1u l=17.5u
xr2t4b t4a t4b vss rhigh w=1u l=17.5u
xr2t4c t4b t4c vss rhigh w=1u l=17.5u
xr2t4d t4c t3 vss rhigh w=1u l=17.5u
xr2t3a t3 t3a vss rhigh w=1u l=17.5u
xr2t3b t3a t2 vss rhigh w=1u l=17.5u
xr2t2 t2 t1 vss rhigh w=1u l=17.5u
xr2t1a t1 t0 vss rhigh w=1u l=17.5u
xr2t1b t1 t0 vss rhigh w=1u l=17.5u
xr2t0a t0 r2top vss rhigh w=1u l=17.5u
xr2t0b t0 r2top vss rhigh w=1u l=17.5u
xr2t0c t0 r2top vss rhigh w=1u l=17.5u
xr2t0d t0 r2top vss rhigh w=1u l=17.5u

* r2 fixed part, 15 units
xr2a r2top r2n1 vss rhigh w=1u l=17.5u
xr2b r2n1 r2n2 vss rhigh w=1u l=17.5u
xr2c r2n2 r2n3 vss rhigh w=1u l=17.5u
xr2d r2n3 r2n4 vss rhigh w=1u l=17.5u
xr2e r2n4 r2n5 vss rhigh w=1u l=17.5u
xr2f r2n5 r2n6 vss rhigh w=1u l=17.5u
xr2g r2n6 r2n7 vss rhigh w=1u l=17.5u
xr2h r2n7 r2n8 vss rhigh w=1u l=17.5u
xr2i r2n8 r2n9 vss rhigh w=1u l=17.5u
xr2j r2n9 r2n10 vss rhigh w=1u l=17.5u
xr2k r2n10 r2n11 vss rhigh w=1u l=17.5u
xr2l r2n11 r2n12 vss rhigh w=1u l=17.5u
xr2m r2n12 r2n13 vss rhigh w=1u l=17.5u
xr2n r2n13 r2n14 vss rhigh w=1u l=17.5u
xr2o r2n14 vss vss rhigh w=1u l=17.5u

* divider
* vref = k vbase with k = 1 + 16.5/96, fixed by the temperature sweep at typical
* divider units, typed out by spice/divider.py
xra1 vref ran1 vss rhigh w=1u l=17.5u
xra2 ran1 ran2 vss rhigh w=1u l=17.5u
xra3 ran2 ran3 vss rhigh w=1u l=17.5u
xra4 ran3 ran4 vss rhigh w=1u l=17.5u
xra5 ran4 ran5 vss rhigh w=1u l=17.5u
xra6 ran5 ran6 vss rhigh w=1u l=17.5u
xra7 ran6 ran7 vss rhigh w=1u l=17.5u
xra8 ran7 ran8 vss rhigh w=1u l=17.5u
xra9 ran8 ran9 vss rhigh w=1u l=17.5u
xra10 ran9 ran10 vss rhigh w=1u l=17.5u
xra11 ran10 ran11 vss rhigh w=1u l=17.5u
xra12 ran11 ran12 vss rhigh w=1u l=17.5u
xra13 ran12 ran13 vss rhigh w=1u l=17.5u
xra14 ran13 ran14 vss rhigh w=1u l=17.5u
xra15 ran14 ran15 vss rhigh w=1u l=17.5u
xra16 ran15 ran16 vss rhigh w=1u l=17.5u
xra17a ran16 vbase vss rhigh w=1u l=17.5u
xra17b ran16 vbase vss rhigh w=1u l=17.5u
xrb1 vbase rbn1 vss rhigh w=1u l=17.5u
xrb2 rbn1 rbn2 vss rhigh w=1u l=17.5u
xrb3 rbn2 rbn3 vss rhigh w=1u l=17.5u
xrb4 rbn3 rbn4 vss rhigh w=1u l=17.5u
xrb5 rbn4 rbn5 vss rhigh w=1u l=17.5u
xrb6 rbn5 rbn6 vss rhigh w=1u l=17.5u
xrb7 rbn6 rbn7 vss rhigh w=1u l=17.5u
xrb8 rbn7 rbn8 vss rhigh w=1u l=17.5u
xrb9 rbn8 rbn9 vss rhigh w=1u l=17.5u
xrb10 rbn9 rbn10 vss rhigh w=1u l=17.5u
xrb11 rbn10 rbn11 vss rhigh w=1u l=17.5u
xrb12 rbn11 rbn12 vss rhigh w=1u l=17.5u
xrb13 rbn12 rbn13 vss rhigh w=1u l=17.5u
xrb14 rbn13 rbn14 vss rhigh w=1u l=17.5u
xrb15 rbn14 rbn15 vss rhigh w=1u l=17.5u
xrb16 rbn15 rbn16 vss rhigh w=1u l=17.5u
xrb17 rbn16 rbn17 vss rhigh w=1u l=17.5u
xrb18 rbn17 rbn18 vss rhigh w=1u l=17.5u
xrb19 rbn18 rbn19 vss rhigh w=1u l=17.5u
xrb20 rbn19 rbn20 vss rhigh w=1u l=17.5u
xrb21 rbn20 rbn21 vss rhigh w=1u l=17.5u
xrb22 rbn21 rbn22 vss rhigh w=1u l=17.5u
xrb23 rbn22 rbn23 vss rhigh w=1u l=17.5u
xrb24 rbn23 rbn24 vss rhigh w=1u l=17.5u
xrb25 rbn24 rbn25 vss rhigh w=1u l=17.5u
xrb26 rbn25 rbn26 vss rhigh w=1u l=17.5u
xrb27 rbn26 rbn27 vss rhigh w=1u l=17.5u
xrb28 rbn27 rbn28 vss rhigh w=1u l=17.5u
xrb29 rbn28 rbn29 vss rhigh w=1u l=17.5u
xrb30 rbn29 rbn30 vss rhigh w=1u l=17.5u
xrb31 rbn30 rbn31 vss rhigh w=1u l=17.5u
xrb32 rbn31 rbn32 vss rhigh w=1u l=17.5u
xrb33 rbn32 rbn33 vss rhigh w=1u l=17.5u
xrb34 rbn33 rbn34 vss rhigh w=1u l=17.5u
xrb35 rbn34 rbn35 vss rhigh w=1u l=17.5u
xrb36 rbn35 rbn36 vss rhigh w=1u l=17.5u
xrb37 rbn36 rbn37 vss rhigh w=1u l=17.5u
xrb38 rbn37 rbn38 vss rhigh w=1u l=17.5u
xrb39 rbn38 rbn39 vss rhigh w=1u l=17.5u
xrb40 rbn39 rbn40 vss rhigh w=1u l=17.5u
xrb41 rbn40 rbn41 vss rhigh w=1u l=17.5u
xrb42 rbn41 rbn42 vss rhigh w=1u l=17.5u
xrb43 rbn42 rbn43 vss rhigh w=1u l=17.5u
xrb44 rbn43 rbn44 vss rhigh w=1u l=17.5u
xrb45 rbn44 rbn45 vss rhigh w=1u l=17.5u
xrb46 rbn45 rbn46 vss rhigh w=1u l=17.5u
xrb47 rbn46 rbn47 vss rhigh w=1u l=17.5u
xrb48 rbn47 rbn48 vss rhigh w=1u l=17.5u
xrb49 rbn48 rbn49 vss rhigh w=1u l=17.5u
xrb50 rbn49 rbn50 vss rhigh w=1u l=17.5u
xrb51 rbn50 rbn51 vss rhigh w=1u l=17.5u
xrb52 rbn51 rbn52 vss rhigh w=1u l=17.5u
xrb53 rbn52 rbn53 vss rhigh w=1u l=17.5u
xrb54 rbn53 rbn54 vss rhigh w=1u l=17.5u
xrb55 rbn54 rbn55 vss rhigh w=1u l=17.5u
xrb56 rbn55 rbn56 vss rhigh w=1u l=17.5u
xrb57 rbn56 rbn57 vss rhigh w=1u l=17.5u
xrb58 rbn57 rbn58 vss rhigh w=1u l=17.5u
xrb59 rbn58 rbn59 vss rhigh w=1u l=17.5u
xrb60 rbn59 rbn60 vss rhigh w=1u l=17.5u
xrb61 rbn60 rbn61 vss rhigh w=1u l=17.5u
xrb62 rbn61 rbn62 vss rhigh w=1u l=17.5u
xrb63 rbn62 rbn63 vss rhigh w=1u l=17.5u
xrb64 rbn63 rbn64 vss rhigh w=1u l=17.5u
xrb65 rbn64 rbn65 vss rhigh w=1u l=17.5u
xrb66 rbn65 rbn66 vss rhigh w=1u l=17.5u
xrb67 rbn66 rbn67 vss rhigh w=1u l=17.5u
xrb68 rbn67 rbn68 vss rhigh w=1u l=17.5u
xrb69 rbn68 rbn69 vss rhigh w=1u l=17.5u
xrb70 rbn69 rbn70 vss rhigh w=1u l=17.5u
xrb71 rbn70 rbn71 vss rhigh w=1u l=17.5u
xrb72 rbn71 rbn72 vss rhigh w=1u l=17.5u
xrb73 rbn72 rbn73 vss rhigh w=1u l=17.5u
xrb74 rbn73 rbn74 vss rhigh w=1u l=17.5u
xrb75 rbn74 rbn75 vss rhigh w=1u l=17.5u
xrb76 rbn75 rbn76 vss rhigh w=1u l=17.5u
xrb77 rbn76 rbn77 vss rhigh w=1u l=17.5u
xrb78 rbn77 rbn78 vss rhigh w=1u l=17.5u
xrb79 rbn78 rbn79 vss rhigh w=1u l=17.5u
xrb80 rbn79 rbn80 vss rhigh w=1u l=17.5u
xrb81 rbn80 rbn81 vss rhigh w=1u l=17.5u
xrb82 rbn81 rbn82 vss rhigh w=1u l=17.5u
xrb83 rbn82 rbn83 vss rhigh w=1u l=17.5u
xrb84 rbn83 rbn84 vss rhigh w=1u l=17.5u
xrb85 rbn84 rbn85 vss rhigh w=1u l=17.5u
xrb86 rbn85 rbn86 vss rhigh w=1u l=17.5u
xrb87 rbn86 rbn87 vss rhigh w=1u l=17.5u
xrb88 rbn87 rbn88 vss rhigh w=1u l=17.5u
xrb89 rbn88 rbn89 vss rhigh w=1u l=17.5u
xrb90 rbn89 rbn90 vss rhigh w=1u l=17.5u
xrb91 rbn90 rbn91 vss rhigh w=1u l=17.5u
xrb92 rbn91 rbn92 vss rhigh w=1u l=17.5u
xrb93 rbn92 rbn93 vss rhigh w=1u l=17.5u
xrb94 rbn93 rbn94 vss rhigh w=1u l=17.5u
xrb95 rbn94 rbn95 vss rhigh w=1u l=17.5u
xrb96 rbn95 vss vss rhigh w=1u l=17.5u
* end of divider units

* dummy strips
* one at each end of every strip row: the R1 and R2 row and the two divider rows
xrd1 vss vss vss rhigh w=1u l=17.5u
xrd2 vss vss vss rhigh w=1u l=17.5u
xrd3 vss vss vss rhigh w=1u l=17.5u
xrd4 vss vss vss rhigh w=1u l=17.5u
xrd5 vss vss vss rhigh w=1u l=17.5u
xrd6 vss vss vss rhigh w=1u l=17.5u

.ends pigvolt_core
