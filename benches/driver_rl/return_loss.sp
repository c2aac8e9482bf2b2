tellen-drive driver_rl: differential return loss of tx_driver through its bond wires
* The port is a 100 ohm differential reference behind the wires. Its 50 ohm arms meet at a tap on
* 100 pF, as the far-end termination does, so the pads keep the DC load they have in the lane.
.include $ROOT/spice/codes.sp
.param lbond=1.2n cpad=200f pwell_area=600 pwell_perimeter=110
.param rtrim_code=31 ical=52.39u itail=99.38u
.param level_high=1.2955 level_low=0.9203 level_cross=1.2002 rsource=75
.param fstart=100meg fstop=4g fstep=100meg
.csparam level_high={level_high}
.csparam level_low={level_low}
.csparam level_cross={level_cross}
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam fstep={fstep}

vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* bias pins at the currents that bias_dac gives at the calibrated code
iical VDDA ICAL {ical}
iitail VDDA ITAIL {itail}

* post 0, idle 0; amp starts at 7 and the control script sets each amp code in turn
xamp amp2 amp1 amp0 VDDD VSS code3 value=7
xpost post3 post2 post1 post0 VDDD VSS code4 value=0
xidle idle VDDD VSS code1 value=0
xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim_code}

* pre-driver outputs: its static levels behind its 75 ohm loads; the post pair is crossed
vmp mp_src 0 {level_high}
vmn mn_src 0 {level_low}
vpp pp_src 0 {level_low}
vpn pn_src 0 {level_high}
rmp mp_src MP {rsource}
rmn mn_src MN {rsource}
rpp pp_src PP {rsource}
rpn pn_src PN {rsource}

xdriver MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1
+ rtrim0 ICAL ITAIL OUTP OUTN VDDA VDDD VDDDRV VSS tx_driver

* pad and ESD capacitance, and the follower's p-well against its deep n-well on VDDDRV
cpadp OUTP VSS {cpad}
cpadn OUTN VSS {cpad}
xwellp OUTP VDDDRV sky130_fd_pr__model__parasitic__diode_pw2dn area={pwell_area} perim={pwell_perimeter}
xwelln OUTN VDDDRV sky130_fd_pr__model__parasitic__diode_pw2dn area={pwell_area} perim={pwell_perimeter}

lbondp OUTP PORTP {lbond}
lbondn OUTN PORTN {lbond}

* differential port, 1 V between the arms' sources
rrefp PORTP srcp 50
rrefn PORTN srcn 50
vportp srcp tap dc 0 ac 0.5
vportn srcn tap dc 0 ac 0.5 180
ctap tap VSS 100p

.control
set num_threads=1
option klu
* Source stepping in place of gmin stepping: the crossing state, where both switch pairs balance, fails
* the direct Newton iteration at every amp code, and source stepping finds its operating point in about
* a quarter of the iterations that gmin stepping takes. The data states converge directly either way.
option gminsteps=0
let points = (fstop - fstart) / fstep + 1
echo sweep $&fstart $&fstop $&points

* at each amp code: data high (MP above MN), data low, and both at the pre-driver's crossing level
let main_p = vector(3)
let main_n = vector(3)
let main_p[0] = level_high
let main_n[0] = level_low
let main_p[1] = level_low
let main_n[1] = level_high
let main_p[2] = level_cross
let main_n[2] = level_cross
foreach amp 0 3 6 7
  * each amp bit tied through 1 ohm to VDDD or VSS, as codes.sp ties it
  foreach k 0 1 2
    let bit = floor($amp / 2^$k) - 2 * floor($amp / 2^($k + 1))
    let to_high = 1 + (1 - bit) * (1e9 - 1)
    let to_low = 1 + bit * (1e9 - 1)
    alter r.xamp.x{$k}.rhigh resistance = $&to_high
    alter r.xamp.x{$k}.rlow resistance = $&to_low
  end
  foreach n 0 1 2
    let mp_level = main_p[$n]
    let mn_level = main_n[$n]
    alter vmp dc = $&mp_level
    alter vmn dc = $&mn_level
    alter vpp dc = $&mn_level
    alter vpn dc = $&mp_level
    ac lin $&points $&fstart $&fstop
    let vd = v(portp) - v(portn)
    let id = (i(vportn) - i(vportp)) / 2
    let vd_re = real(vd)
    let vd_im = imag(vd)
    let id_re = real(id)
    let id_im = imag(id)
    wrdata rl_{$amp}_{$n}.txt vd_re vd_im id_re id_im
    * the code that the ties now hold, read back from the tie resistors
    let tied = 0
    foreach k 0 1 2
      let tied = tied + 2^$k * (@r.xamp.x{$k}.rhigh[resistance] lt @r.xamp.x{$k}.rlow[resistance])
    end
    echo state $amp $n $&tied
    setplot const
  end
end
echo finished
rusage cputime
.endc
.end
