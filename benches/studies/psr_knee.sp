bandgap: supply rejection at 1 kHz with the upper sources' operating points

* The psr bench's circuit, run from the same seed. Device names are those of the schematic's mirror_bg_pmos,
* so this deck reads the schematic netlist only.

* SUPPLY WITH 1 V OF AC, ENABLE AND CODE 8
vdda vdda 0 dc {vdd} ac 1
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
op

* UPPER SOURCES, EACH BRANCH THE SUM OF ITS TWO UNITS
let mp1_ids_na = 1e9 * (@n.xdut.xsources.xmp1_r1c4.nsg13_hv_pmos[ids] + @n.xdut.xsources.xmp1_r2c1.nsg13_hv_pmos[ids])
let mp1_gds_ns = 1e9 * (@n.xdut.xsources.xmp1_r1c4.nsg13_hv_pmos[gds] + @n.xdut.xsources.xmp1_r2c1.nsg13_hv_pmos[gds])
let mp1_vds_v = @n.xdut.xsources.xmp1_r1c4.nsg13_hv_pmos[vds]
let mp1_headroom_mv = 1000 * (@n.xdut.xsources.xmp1_r1c4.nsg13_hv_pmos[vds] - (@n.xdut.xsources.xmp1_r1c4.nsg13_hv_pmos[vdss] + @n.xdut.xsources.xmp1_r2c1.nsg13_hv_pmos[vdss]) / 2)
print mp1_ids_na mp1_gds_ns mp1_vds_v mp1_headroom_mv
let mp2_ids_na = 1e9 * (@n.xdut.xsources.xmp2_r1c2.nsg13_hv_pmos[ids] + @n.xdut.xsources.xmp2_r2c3.nsg13_hv_pmos[ids])
let mp2_gds_ns = 1e9 * (@n.xdut.xsources.xmp2_r1c2.nsg13_hv_pmos[gds] + @n.xdut.xsources.xmp2_r2c3.nsg13_hv_pmos[gds])
let mp2_vds_v = @n.xdut.xsources.xmp2_r1c2.nsg13_hv_pmos[vds]
let mp2_headroom_mv = 1000 * (@n.xdut.xsources.xmp2_r1c2.nsg13_hv_pmos[vds] - (@n.xdut.xsources.xmp2_r1c2.nsg13_hv_pmos[vdss] + @n.xdut.xsources.xmp2_r2c3.nsg13_hv_pmos[vdss]) / 2)
print mp2_ids_na mp2_gds_ns mp2_vds_v mp2_headroom_mv
let mp3_ids_na = 1e9 * (@n.xdut.xsources.xmp3_r1c3.nsg13_hv_pmos[ids] + @n.xdut.xsources.xmp3_r2c2.nsg13_hv_pmos[ids])
let mp3_gds_ns = 1e9 * (@n.xdut.xsources.xmp3_r1c3.nsg13_hv_pmos[gds] + @n.xdut.xsources.xmp3_r2c2.nsg13_hv_pmos[gds])
let mp3_vds_v = @n.xdut.xsources.xmp3_r1c3.nsg13_hv_pmos[vds]
let mp3_headroom_mv = 1000 * (@n.xdut.xsources.xmp3_r1c3.nsg13_hv_pmos[vds] - (@n.xdut.xsources.xmp3_r1c3.nsg13_hv_pmos[vdss] + @n.xdut.xsources.xmp3_r2c2.nsg13_hv_pmos[vdss]) / 2)
print mp3_ids_na mp3_gds_ns mp3_vds_v mp3_headroom_mv

* NODES
let x_v = v(xdut.x)
let y_v = v(xdut.y)
let t15_v = v(xdut.t15)
let c2_v = v(xdut.c2)
let vref_v = v(vref)
print x_v y_v t15_v c2_v vref_v

* REJECTION
ac dec 10 1 10meg
let rejection_db = db(v(vref) / v(vdda))
meas ac psr_1khz_db find rejection_db at=1k
.endc
.end
