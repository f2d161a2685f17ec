Constant-current loop of bias_tree: loop gain by a Tian probe at the string top

* Run beside a copy of the kit's .spiceinit (PDK=ihp-sg13g2, PDK_ROOT set): it
* loads the OSDI models and puts the kit's model folder on the source path.
* The extreme corners are run on a copy with the three .lib lines and .temp
* replaced (mos_ss, res_wcs, cap_wcs at -40, mos_ff, res_bcs, cap_bcs at 125).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.param vdd = 3.3
.param comp = 0
.param cside = 20u

* SUPPLIES
vdda vdda 0 {vdd}
vref vref 0 1.04
ibias vdda nb 1u

* OTA
* The feedback input sits on the mirror's diode side, so the loop is negative.
xmb nb nb 0 0 sg13_hv_nmos w=4u l=4u ng=1
xmt tail nb 0 0 sg13_hv_nmos w=4u l=4u ng=1
xm1 d1 fb tail 0 sg13_hv_nmos w=10u l=2u ng=1
xm2 gate vref tail 0 sg13_hv_nmos w=10u l=2u ng=1
xm3 d1 d1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xm4 gate d1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* PASS DEVICE, COPY AND CONSTANT-TREE DIODE
xmp top gate vdda vdda sg13_hv_pmos w=20u l=2u ng=2
xmc copy gate vdda vdda sg13_hv_pmos w=20u l=2u ng=2
xmn copy copy 0 0 sg13_hv_nmos w=10u l=2u ng=1

* STRING, 104 KOHM OF 2 UM RPPD
xs0 top n1 0 rppd w=2u l=80.21u
xs1 n1 n2 0 rppd w=2u l=80.21u
xs2 n2 n3 0 rppd w=2u l=80.21u
xs3 n3 n4 0 rppd w=2u l=80.21u
xs4 n4 n5 0 rppd w=2u l=80.21u
xs5 n5 n6 0 rppd w=2u l=80.21u
xs6 n6 n7 0 rppd w=2u l=80.21u
xs7 n7 n8 0 rppd w=2u l=80.21u
xs8 n8 n9 0 rppd w=2u l=80.21u
xs9 n9 0 0 rppd w=2u l=80.21u

* MILLER CAPACITOR, GATE TO STRING TOP
.if (comp == 1)
xcc gate top cap_cmim w={cside} l={cside}
.endif

* TIAN PROBE
* The 0 V source closes the loop at DC. top is the driving side, fb the OTA input.
vi fb top dc 0 ac 1
ii 0 top dc 0 ac 0

.control
set noaskquit
* no capacitor, one tenth of its area, the proposed 20 x 20 um
foreach side 0 6.32u 20u
  let side_um = $side * 1e6
  if side_um > 0
    alterparam comp = 1
    alterparam cside = $side
  else
    alterparam comp = 0
  end
  foreach supply 3.3 1.65
    alterparam vdd = $supply
    reset
    op
    let idda = -i(vdda) * 1e6
    set top_v = "$&v(top)"
    set gate_v = "$&v(gate)"
    set idda_ua = "$&idda"
    alter vi acmag = 1
    alter ii acmag = 0
    ac dec 40 10 1g
    set voltage_run = $curplot
    alter vi acmag = 0
    alter ii acmag = 1
    ac dec 40 10 1g
    set current_run = $curplot

    * Middlebrook's combination of the voltage and current loop gains
    let tv = -{$voltage_run}.v(top) / {$voltage_run}.v(fb)
    let ti = -({$current_run}.i(vi) + 1) / {$current_run}.i(vi)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase_ugf find loop_deg at = ugf
    meas ac f180 when loop_deg = -180 fall = 1
    meas ac gain_f180 find loop_db at = f180
    let dc_gain_db = loop_db[0]
    let phase_margin_deg = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    let gain_margin_db = -gain_f180
    echo cside_um = $&side_um vdd = $supply top_v = $top_v gate_v = $gate_v idda_ua = $idda_ua dc_gain_db = $&dc_gain_db ugf_mhz = $&ugf_mhz phase_margin_deg = $&phase_margin_deg gain_margin_db = $&gain_margin_db
    destroy all
  end
end
.endc
.end
