Constant-current string of rppd alone, with and without a PTAT sink at its top

* Run beside a copy of the kit's .spiceinit (PDK=ihp-sg13g2, PDK_ROOT set): it
* loads the OSDI models and puts the kit's model folder on the source path.
.lib cornerRES.lib res_typ

* STRING
* Ten 2 um segments, 104 kohm in all at res_typ and 27 C. The length is scaled
* so that string plus sink carry 10 uA at 27 C.
.param isink = 0
.param lunit = 80.21u
.param lseg = {lunit * 10u / (10u - isink)}
xs0 top n1 0 rppd w=2u l={lseg}
xs1 n1 n2 0 rppd w=2u l={lseg}
xs2 n2 n3 0 rppd w=2u l={lseg}
xs3 n3 n4 0 rppd w=2u l={lseg}
xs4 n4 n5 0 rppd w=2u l={lseg}
xs5 n5 n6 0 rppd w=2u l={lseg}
xs6 n6 n7 0 rppd w=2u l={lseg}
xs7 n7 n8 0 rppd w=2u l={lseg}
xs8 n8 n9 0 rppd w=2u l={lseg}
xs9 n9 0 0 rppd w=2u l={lseg}

* top held at VREF by the pass device, here ideal
vtop top 0 1.04

* PTAT SINK
* tracking = 0 gives an ideal PTAT sink. tracking = 1 copies the bandgap's
* IPTAT instead, a PTAT voltage (VT ln 24) over an rppd R1 of 4.0 uA at 27 C
* and res_typ, so the sink also follows the res corner and the rppd TC.
.param tracking = 0
bdvbe dvbe 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19 * ln(24)
xr1 dvbe r1 0 rppd w=2u l=158.75u
vr1 r1 0 0
bsink top 0 i = isink * (tracking * i(vr1) / 4u + (1 - tracking) * (temper + 273.15) / 300.15)

.control
set noaskquit
* The res corners differ for rppd only in rsh_rppd, so each corner is reached
* by that parameter's value in its library section (typ 260, wcs 286, bcs 234).
foreach track 0 1
  alterparam tracking = $track
  foreach rsh 260.0 286.0 234.0
    alterparam rsh_rppd = $rsh
    foreach sink 0 0.30u 0.35u 0.40u 0.425u 0.45u 0.475u 0.50u 0.525u 0.55u 0.60u
      alterparam isink = $sink
      reset
      dc temp -40 125 1
      let inet = -i(vtop)
      let i27 = inet[67]
      let drift = (vecmax(inet) - vecmin(inet)) / (i27 * 165) * 1e6
      let inet_ua = i27 * 1e6
      let ilow_ua = inet[0] * 1e6
      let ihigh_ua = inet[165] * 1e6
      echo tracking = $track rsh_rppd = $rsh isink = $sink inet27_ua = $&inet_ua i_m40_ua = $&ilow_ua i_125_ua = $&ihigh_ua drift_ppm = $&drift
      destroy all
    end
  end
end
.endc
.end
