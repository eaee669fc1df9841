bankfom: trim bank unit figure of merit against switch width

*==============================================================================
* bankfom.sp  trim bank switch figure of merit bench
*==============================================================================

.param wsw     = 4.0
.param ngsw    = 3
.param unit    = 1.14
.param pin_on  = 0
.param rsd     = 1m
.param rgate   = 1m
* rfm = 1 selects the kit's RF model, to compare the bare figures only
.param rfm     = 0

*------------------------------------------------------------------------------
* Unit pair
*------------------------------------------------------------------------------

xcp       tp       platep                      cap_cmim      w={unit * 1u} l={unit * 1u}
xcn       tn       platen                      cap_cmim      w={unit * 1u} l={unit * 1u}

* switch with the series resistance its model lacks
rdrain    platep   drain    {rsd}
rsource   platen   source   {rsd}
rgsw      gate     gint     {rgate}
xsw       drain    gint     source   0        sg13_lv_nmos  w={wsw * 1u} l=0.13u ng={ngsw} rfmode={rfm}

* plate bias
xrp       platep   bias     0                 rppd          w=0.5u l=12u
xrn       platen   bias     0                 rppd          w=0.5u l=12u
xrfeed    vdb      bias     0                 rppd          w=0.5u l=150u
xpull     bias     gate     vsw      0        sg13_lv_nmos  w=1u l=0.13u ng=1

* gate divider and bypass
xrtop     pin      gate     0                 rppd          w=0.5u l=3.4u
xrbot     gate     0        0                 rppd          w=0.5u l=120u
xcg       gate     0                           cap_cmim      w={sqrt(2.4 * wsw) * 1u} l={sqrt(2.4 * wsw) * 1u}

*------------------------------------------------------------------------------
* Bias lines and drive
*------------------------------------------------------------------------------

vdbsrc    vdb      0        dc 0.55
vswsrc    vsw      0        dc 0.1
vpin      pinsrc   0        dc {vdig * pin_on}
rpin      pinsrc   pin      1k

vtank     tank     0        dc {vdd - 0.1}
rtankp    tank     tp       1meg
rtankn    tank     tn       1meg
vdrive    tp       tn       dc 0 ac 1

.control
let omega = 2 * pi * 77e9

foreach width 3 4 5 6 7
  *----------------------------------------------------------------------------
  * Layout and resistance of this width
  *----------------------------------------------------------------------------
  * Odd finger counts, fingers of 1.0 to 2.3 um (1.3 to 1.9 in the bank). Per side the switch
  * has (ng + 1) / 2 diffusion strips, each with one row of contacts and one
  * column of vias per level up to Metal5, which holds the bottom plate.
  let ng = 2 * floor($width / 3.7) + 1
  let finger = $width / ng
  let strips = (ng + 1) / 2
  let contacts = floor((finger - 0.30) / 0.34) + 1
  let vias = floor((finger - 0.29) / 0.41) + 1

  * Sheet and contact values from the SG13G2 Process Specification (Rev. 1.2),
  * section 2.7 (salicided n+ GatPoly, 7 ohm/sq, also taken for the
  * salicided Activ) and section 2.14 (17 ohm a contact on nSD-Activ, 15 ohm
  * on GatPoly, 9 ohm a via from Via1 to Via4). Pitches from the SG13G2
  * Layout Rules (Rev. 0.4), sections 5.14, 5.19 and 5.20. The well has no
  * sheet value there, so the junction path takes rjunso and rjundo
  * (5000 ohm x l / w) of the kit's RF model card for sg13_lv_nmos.

  * source and drain, each side
  let r_contact = 17 / (contacts * strips)
  let r_diffusion = 7 * 0.19 / $width
  let r_via = 4 * 9 / (vias * strips)
  let r_sd = r_contact + r_diffusion + r_via
  * gate poly fed from one end, its head and one contact, fingers in parallel
  let r_gate = (7 * finger / (3 * 0.13) + 5 + 15) / ng
  * junction to the well, each side
  let r_junction = 5000 * 0.13 / $width

  set r_sd = "$&r_sd"
  set r_gate = "$&r_gate"
  set r_junction = "$&r_junction"
  alterparam wsw = $width
  alterparam ngsw = $&ng

  *----------------------------------------------------------------------------
  * Bare model, then with the added resistance
  *----------------------------------------------------------------------------
  foreach added 0 1
    if $added = 0
      alterparam rsd = 1m
      alterparam rgate = 1m
    else
      alterparam rsd = $r_sd
      alterparam rgate = $r_gate
    end

    * The junction path is outside the model's terminals, so its loss is
    * added to Re(Y) from the junction currents, omega^2 Cj^2 Rjun |v|^2.
    alterparam pin_on = 0
    reset
    ac lin 1 77e9 77e9
    let y = -i(vdrive)
    let yre = real(y)
    let yim = imag(y)
    let cjd = @n.xsw.nsg13_lv_nmos[cjd]
    let cjs = @n.xsw.nsg13_lv_nmos[cjs]
    let junction = omega^2 * $r_junction * (cjd^2 * mag(v(drain))^2 + cjs^2 * mag(v(source))^2)
    let yre = yre + $added * junction
    let q_off = yim / yre
    set off_im = "$&yim"
    set q_off = "$&q_off"

    alterparam pin_on = 1
    reset
    ac lin 1 77e9 77e9
    let y = -i(vdrive)
    let yre = real(y)
    let yim = imag(y)
    let cjd = @n.xsw.nsg13_lv_nmos[cjd]
    let cjs = @n.xsw.nsg13_lv_nmos[cjs]
    let junction = omega^2 * $r_junction * (cjd^2 * mag(v(drain))^2 + cjs^2 * mag(v(source))^2)
    let yre = yre + $added * junction

    let c_on = 2e15 * yim / omega
    let c_off = 2e15 * $off_im / omega
    let q_on = yim / yre
    let ratio = yim / $off_im
    let fom = (ratio - 1) * q_on

    if $added = 0
      echo "con_w$width = $&c_on"
      echo "coff_w$width = $&c_off"
      echo "q_on_w$width = $&q_on"
      echo "ratio_w$width = $&ratio"
      echo "f_w$width = $&fom"
      echo "q_off_w$width = $q_off"
    else
      echo "r_sd_w$width = $r_sd"
      echo "r_gate_w$width = $r_gate"
      echo "r_jun_w$width = $r_junction"
      echo "q_on_r_w$width = $&q_on"
      echo "f_r_w$width = $&fom"
      echo "q_off_r_w$width = $q_off"
    end
  end
end
.endc
.end
