tellen-drive driver bench, grid: output resistance and levels at the calibrated codes
* The second of the bench's two sessions, at the codes that calibrate.sp found. bias_ref is the first
* instance here and there, so both sessions draw the same mismatch for it.
.param temp_corner=25 inject=200u
.param slot=400n settle=100n end_slot=600n end_settle=300n level_slot=100n check=0 frozen=0
* ends=1 measures only the end states (amp 0, 6 and 7, post 0 and 11) at both levels, as a mismatch sample does;
* ends=0 measures every code at data 1 first and the ends from ends_start
.param ends=0 ends_start=38.4u
* codes from the calibration session
.param rtrim_code=-1 cal_code=-1 cal_frozen=-1
* device operating points exist on the schematic only: extraction renumbers the devices
.param device_probes=1
.csparam vddc={vdd}
.csparam tcorner={temp_corner}
.csparam slot={slot}
.csparam settle={settle}
.csparam end_slot={end_slot}
.csparam end_settle={end_settle}
.csparam ends_start={ends_start}
.csparam level_slot={level_slot}
.csparam ends={ends}
.csparam check={check}
.csparam device_probes={device_probes}
.csparam frozen={frozen}
.csparam rtrim_code={rtrim_code}
.csparam cal_code={cal_code}
.csparam cal_frozen={cal_frozen}

* ideal rails; the driver's own VDDA and VDDDRV apart, so that its supply current can be read
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vdrva DRV_VDDA 0 {vdd}
vdrvd DRV_VDDDRV 0 {vdd}
vvss VSS 0 0

* static code pins and data, each through 1 k from a CMOS-level source that the control script alters
vamp2 amp2_src 0 0
vamp1 amp1_src 0 0
vamp0 amp0_src 0 0
vpost3 post3_src 0 0
vpost2 post2_src 0 0
vpost1 post1_src 0 0
vpost0 post0_src 0 0
vidle idle_src 0 0
vrtrim5 rtrim5_src 0 0
vrtrim4 rtrim4_src 0 0
vrtrim3 rtrim3_src 0 0
vrtrim2 rtrim2_src 0 0
vrtrim1 rtrim1_src 0 0
vrtrim0 rtrim0_src 0 0
vcal7 cal7_src 0 0
vcal6 cal6_src 0 0
vcal5 cal5_src 0 0
vcal4 cal4_src 0 0
vcal3 cal3_src 0 0
vcal2 cal2_src 0 0
vcal1 cal1_src 0 0
vcal0 cal0_src 0 0
vdatam datam_src 0 0
vdatap datap_src 0 0
ramp2 amp2_src amp2 1k
ramp1 amp1_src amp1 1k
ramp0 amp0_src amp0 1k
rpost3 post3_src post3 1k
rpost2 post2_src post2 1k
rpost1 post1_src post1 1k
rpost0 post0_src post0 1k
ridle idle_src idle 1k
rrtrim5 rtrim5_src rtrim5 1k
rrtrim4 rtrim4_src rtrim4 1k
rrtrim3 rtrim3_src rtrim3 1k
rrtrim2 rtrim2_src rtrim2 1k
rrtrim1 rtrim1_src rtrim1 1k
rrtrim0 rtrim0_src rtrim0 1k
rcal7 cal7_src cal7 1k
rcal6 cal6_src cal6 1k
rcal5 cal5_src cal5 1k
rcal4 cal4_src cal4 1k
rcal3 cal3_src cal3 1k
rcal2 cal2_src cal2 1k
rcal1 cal1_src cal1 1k
rcal0 cal0_src cal0 1k
rdatam datam_src datam 1k
rdatap datap_src datap 1k

* bias_ref, one 50 uA output to each block; zcal's two outputs into diodes as zcal takes them
xbias ib_e2c ib_o2c ib_pdm ib_pdp ib_dac ib_dacz ib_zcal
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bias_ref
xload0 ib_dacz ib_dacz VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload1 ib_zcal ib_zcal VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* data path: CML converters, main and post pre-drivers (post inputs crossed), DAC and driver
xmain datam MAINP MAINN ib_e2c VDDA VDDD VSS cmos2cml
xpost datap POSTP POSTN ib_o2c VDDA VDDD VSS cmos2cml
xpdmain MAINP MAINN MP MN ib_pdm VDDA VSS predrv
xpdpost POSTN POSTP PP PN ib_pdp VDDA VSS predrv
xdac cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dac ICAL ITAIL VDDA VDDD VSS bias_dac
xdriver MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1
+ rtrim0 ICAL ITAIL OUTP OUTN DRV_VDDA VDDD DRV_VDDDRV VSS tx_driver

* the driver's own pad current is read through these
vsensep PADP OUTP 0
vsensen PADN OUTN 0

* ac probes for the check of the grid against an ac analysis; off in every transient
iacp 0 PADP dc 0 ac 0
iacn 0 PADN dc 0 ac 0

* far-end load as the channel presents it at 10 MHz: pad and ESD capacitance, bond wire, the lines'
* 1.8 ohm of DC resistance, 50 ohm with 250 fF per side to a tap with 100 pF
cpadp PADP VSS 200f
cpadn PADN VSS 200f
lbondp PADP linep 1.2n
lbondn PADN linen 1.2n
rlinep linep FARP 1.8
rlinen linen FARN 1.8
rfarp FARP tap 50
rfarn FARN tap 50
cfarp FARP VSS 250f
cfarn FARN VSS 250f
ctap tap VSS 100p

* 10 MHz probe currents. Each slot leaves time for the new codes to settle (100 ns in the 400 ns slots
* of every code, 300 ns in the 600 ns slots of the end states from ends_start), then gives the P pad
* 1.5 periods and the N pad 1.5 periods. They switch at zero crossings of the sine, and the bench reads
* the last full period of each.
vinject inject_on 0 0
binjp 0 PADP i = v(inject_on) * {inject} * sin(6.283185307e7 * time) * (
+ u({ends_start} - time) * u((time - {slot} * floor(time / {slot})) - {settle}) * u({settle} + 150n - (time - {slot} * floor(time / {slot})))
+ + u(time - {ends_start}) * u((time - {ends_start} - {end_slot} * floor((time - {ends_start}) / {end_slot})) - {end_settle})
+ * u({end_settle} + 150n - (time - {ends_start} - {end_slot} * floor((time - {ends_start}) / {end_slot}))))
binjn 0 PADN i = v(inject_on) * {inject} * sin(6.283185307e7 * time) * (
+ u({ends_start} - time) * u((time - {slot} * floor(time / {slot})) - {settle} - 150n)
+ + u(time - {ends_start}) * u((time - {ends_start} - {end_slot} * floor((time - {ends_start}) / {end_slot})) - {end_settle} - 150n))

.control
set num_threads=1
option klu
echo slot $&slot $&settle $&end_slot $&end_settle $&ends_start $&level_slot
if cal_code lt 0
  echo rtrim_code, cal_code and cal_frozen were not set
  quit 1
end
let tmaxss = 10n

echo loaded

* calibrated codes, amp 7 for the frozen-code runs
foreach k 0 1 2
  alter vamp$k dc = vddc
end
foreach k 0 1 2 3 4 5
  let level = vddc * (floor(rtrim_code / 2^$k) - 2 * floor(rtrim_code / 2^($k + 1)))
  alter vrtrim$k dc = $&level
end

* the probe currents run from here on
alter vinject dc = 1

* ---- frozen code: calibrated at 25 C, read at -20 C and 105 C -----------------------------------
* slots: data 1, settling, data 0; amp 7, post 0
if frozen gt 0
  let value = cal_frozen
  foreach k 0 1 2 3 4 5 6 7
    let level = vddc * (floor(value / 2^$k) - 2 * floor(value / 2^($k + 1)))
    alter vcal$k dc = $&level
  end
  foreach ftemp -20 105
    option temp=$ftemp
    alter vdatam dc = vddc
    alter vdatap dc = vddc
    let tstop = 3 * slot
    let tnext = slot
    delete all
    stop when time gt $&tnext
    tran 0.1n $&tstop 0 $&tmaxss
    alter vdatam dc = 0
    alter vdatap dc = 0
    delete all
    resume
    echo frozen $ftemp
    wrdata frozen_{$ftemp}.txt v(padp) v(padn) i(vsensep) i(vsensen)
    setplot const
  end
end

* ---- amp and post codes, at the corner's temperature ------------------------------------------
* Pass 0 reads every code at data 1, pass 1 the six end states (amp 0, 6 and 7, post 0 and 11) at both levels.
* A mismatch sample runs pass 1 only. The codes run as a snake (post up, then down at the next amp), and
* the data 0 half runs it backwards, so each slot changes one code. A data flip gets a slot to settle.
option temp=$&tcorner
let value = cal_code
foreach k 0 1 2 3 4 5 6 7
  let level = vddc * (floor(value / 2^$k) - 2 * floor(value / 2^($k + 1)))
  alter vcal$k dc = $&level
end
let tstop = ends_start + 13 * end_slot + 100n + (1 - ends) * 12 * level_slot + 50n
let running = 0
foreach pass 0 1
  let amps = 8
  let posts = 12
  let amp_step = 1
  let post_step = 1
  let pass_slot = slot
  let pass_start = 0
  if $pass = 1
    let amps = 3
    let posts = 2
    let amp_step = 6
    let post_step = 11
    let pass_slot = end_slot
    let pass_start = ends_start
  end
  let count = amps * posts
  let index = 0
  let skip = 0
  if $pass = 0
    let skip = ends
  end
  if skip eq 0
    echo states $pass $&count
    foreach data 1 0
      let off = 0
      if $pass = 0
        let off = $data eq 0
      end
      if off eq 0
        let level = vddc * $data
        alter vdatam dc = $&level
        alter vdatap dc = $&level
        if $data = 0
          * a slot to settle after the data flip, at the codes of the last slot
          delete all
          let tnext = pass_start + (index + 1) * pass_slot
          stop when time gt $&tnext
          if running = 0
            tran 0.1n $&tstop 0 $&tmaxss
            let running = 1
          else
            resume
          end
          echo settle $pass $&index
          let index = index + 1
        end
        let step = 0
        while step lt count
          let n = step
          if $data = 0
            let n = count - 1 - step
          end
          let row = floor(n / posts)
          let column = n - posts * row
          if row - 2 * floor(row / 2) eq 1
            let column = posts - 1 - column
          end
          let amp = amp_step * row
          if $pass = 1
            if row eq 2
              let amp = 7
            end
          end
          let post = post_step * column
          foreach k 0 1 2
            let level = vddc * (floor(amp / 2^$k) - 2 * floor(amp / 2^($k + 1)))
            alter vamp$k dc = $&level
          end
          foreach k 0 1 2 3
            let level = vddc * (floor(post / 2^$k) - 2 * floor(post / 2^($k + 1)))
            alter vpost$k dc = $&level
          end
          delete all
          let tnext = pass_start + (index + 1) * pass_slot
          stop when time gt $&tnext
          if running = 0
            tran 0.1n $&tstop 0 $&tmaxss
            let running = 1
          else
            resume
          end
          let ifp = 0
          let ifn = 0
          if device_probes gt 0
            let ifp = @m.xdriver.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
            let ifn = @m.xdriver.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
          end
          echo state $pass $&index $data $&amp $&post $&ifp $&ifn
          if amp eq 7 and device_probes gt 0
            if post eq 0
              if $pass = 1
                * Vds - Vdsat at the end of the slot, where the N probe crosses zero
                let last = length(time) - 1
                let tail = 10
                foreach group main p0 p1 p2 p3
                  foreach unit 7 3 6 12
                    let margin = @m.xdriver.xmt{$unit}{$group}.msky130_fd_pr__nfet_01v8[vds] - @m.xdriver.xmt{$unit}{$group}.msky130_fd_pr__nfet_01v8[vdsat]
                    let tail = min(tail, margin)
                  end
                end
                let sink_p = @m.xdriver.xmskp.msky130_fd_pr__nfet_01v8[vds] - @m.xdriver.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
                let sink_n = @m.xdriver.xmskn.msky130_fd_pr__nfet_01v8[vds] - @m.xdriver.xmskn.msky130_fd_pr__nfet_01v8[vdsat]
                let switch_p = @m.xdriver.xmwnmain.msky130_fd_pr__nfet_01v8[vds] - @m.xdriver.xmwnmain.msky130_fd_pr__nfet_01v8[vdsat]
                let switch_n = @m.xdriver.xmwpmain.msky130_fd_pr__nfet_01v8[vds] - @m.xdriver.xmwpmain.msky130_fd_pr__nfet_01v8[vdsat]
                let source_p = abs(@m.xdriver.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
                let source_n = abs(@m.xdriver.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xmpsn.msky130_fd_pr__pfet_01v8[vdsat])
                let cascode_p = abs(@m.xdriver.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
                let cascode_n = abs(@m.xdriver.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
                let pad_p = v(padp)[last]
                let pad_n = v(padn)[last]
                echo headroom $data p $&pad_p $&tail $&switch_p $&sink_p $&source_p $&cascode_p
                echo headroom $data n $&pad_n $&tail $&switch_n $&sink_n $&source_n $&cascode_n
              end
            end
          end
          let index = index + 1
          let step = step + 1
        end
      end
    end
  end
end

* transition levels for de-emphasis at amp 7, probes off: main 1 after a post 0 at every post code,
* 100 ns each, read over the last 20 ns. The steady levels (main and post 1) are the every-code states
* at amp 7, so each slot here changes the post code alone. The first slot gets another 100 ns after
* the grid's last code. Mismatch samples skip them, since the de-emphasis rows are judged on the run
* without mismatch.
let tbase = ends_start + index * end_slot + 100n
if ends eq 0
  alter vinject dc = 0
  foreach k 0 1 2
    alter vamp$k dc = vddc
  end
  alter vdatam dc = vddc
  alter vdatap dc = 0
  let part = 0
  foreach post 0 1 2 3 4 5 6 7 8 9 10 11
    foreach k 0 1 2 3
      let level = vddc * (floor($post / 2^$k) - 2 * floor($post / 2^($k + 1)))
      alter vpost$k dc = $&level
    end
    delete all
    let tnext = tbase + (part + 1) * level_slot
    stop when time gt $&tnext
    resume
    echo level transition $post $&tnext
    let part = part + 1
  end
end
delete all
resume
wrdata grid.txt v(padp) v(padn) i(vsensep) i(vsensen) i(vdrva) i(vdrvd)
echo grid $&tbase
setplot const

* ---- the grid's method against an ac analysis at 10 MHz, each from a fresh operating point ----
* same session and codes as the grid; nominal runs only, since each operating point costs about 5 s
if check gt 0
  let check_data = vector(3)
  let check_amp = vector(3)
  let check_post = vector(3)
  let check_data[0] = 1
  let check_amp[0] = 7
  let check_post[0] = 0
  let check_data[1] = 0
  let check_amp[1] = 0
  let check_post[1] = 11
  let check_data[2] = 1
  let check_amp[2] = 4
  let check_post[2] = 6
  foreach n 0 1 2
    let data = check_data[$n]
    let amp = check_amp[$n]
    let post = check_post[$n]
    let level = vddc * data
    alter vdatam dc = $&level
    alter vdatap dc = $&level
    foreach k 0 1 2
      let level = vddc * (floor(amp / 2^$k) - 2 * floor(amp / 2^($k + 1)))
      alter vamp$k dc = $&level
    end
    foreach k 0 1 2 3
      let level = vddc * (floor(post / 2^$k) - 2 * floor(post / 2^($k + 1)))
      alter vpost$k dc = $&level
    end
    alter iacp acmag = 1
    alter iacn acmag = 0
    ac lin 1 10meg 10meg
    let rout_p = 1 / real(i(vsensep) / v(padp))
    set check_p = "$&rout_p"
    setplot const
    alter iacp acmag = 0
    alter iacn acmag = 1
    ac lin 1 10meg 10meg
    let rout_n = 1 / real(i(vsensen) / v(padn))
    set check_n = "$&rout_n"
    setplot const
    alter iacn acmag = 0
    echo check $&data $&amp $&post $check_p $check_n
  end
end
* bias_ref's mismatch draw, which calibrate.sp prints too: both sessions must show the same
let vth_in = @m.xbias.xmi1.msky130_fd_pr__nfet_01v8[vth]
let vth_ref = @m.xbias.xmi2.msky130_fd_pr__nfet_01v8[vth]
let vth_mirror = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vth]
echo bias_ref $&vth_in $&vth_ref $&vth_mirror
echo finished
rusage cputime
.endc
.end
