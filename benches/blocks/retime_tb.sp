retime testbench: serial order, post delay and stage-1 margins at RPHASE 0 and 1, data at two phases
* Two copies of clock path, retime and loads run side by side. At tt the data of copy a changes about
* 60 ps after the rising stage-1 sampling edge of RPHASE 0 and that of copy b 250 ps later, so each
* RPHASE value meets one phase near the centre of the bit and one close to its edge.

.param phase_a=170p
.param phase_b=420p

Vdd vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* 2 GHz source, 30 ps edges, 50 ohm per side
Vsourcep sourcep 0 PULSE({vdd-0.6} {vdd+0.2} 0 30p 30p 220p 500p)
Vsourcen sourcen 0 PULSE({vdd+0.2} {vdd-0.6} 0 30p 30p 220p 500p)

* stage-1 clock select
Vrphase rphasesource 0 0
Rrphase rphasesource rphase 1k

* 28 pairs of a PRBS7 serial stream, EVEN takes the even positions 11000010100011110010001011001110101001111101000011100010
.subckt tb_sources EVEN EVENB ODD ODDB VSS delay=0
Veven EVEN VSS PWL(0 {vdd} 1500p {vdd} 1530p 0 2500p 0 2530p {vdd} 3500p {vdd} 3530p 0 4000p 0 4030p {vdd} 5000p {vdd} 5030p 0 5500p 0 5530p {vdd} 6000p {vdd} 6030p 0 6500p 0 6530p {vdd} 7500p {vdd} 7530p 0 8000p 0 8030p {vdd} 10000p {vdd} 10030p 0 10500p 0 10530p {vdd} 11500p {vdd} 11530p 0 13000p 0 13030p {vdd} 14000p {vdd} 14030p 0 14500p 0 14530p {vdd}) td={delay}
Vevenb EVENB VSS PWL(0 0 1500p 0 1530p {vdd} 2500p {vdd} 2530p 0 3500p 0 3530p {vdd} 4000p {vdd} 4030p 0 5000p 0 5030p {vdd} 5500p {vdd} 5530p 0 6000p 0 6030p {vdd} 6500p {vdd} 6530p 0 7500p 0 7530p {vdd} 8000p {vdd} 8030p 0 10000p 0 10030p {vdd} 10500p {vdd} 10530p 0 11500p 0 11530p {vdd} 13000p {vdd} 13030p 0 14000p 0 14030p {vdd} 14500p {vdd} 14530p 0) td={delay}
Vodd ODD VSS PWL(0 {vdd} 1500p {vdd} 1530p 0 4000p 0 4030p {vdd} 5000p {vdd} 5030p 0 7000p 0 7030p {vdd} 7500p {vdd} 7530p 0 8000p 0 8030p {vdd} 8500p {vdd} 8530p 0 10000p 0 10030p {vdd} 12000p {vdd} 12030p 0 13000p 0 13030p {vdd} 13500p {vdd} 13530p 0) td={delay}
Voddb ODDB VSS PWL(0 0 1500p 0 1530p {vdd} 4000p {vdd} 4030p 0 5000p 0 5030p {vdd} 7000p {vdd} 7030p 0 7500p 0 7530p {vdd} 8000p {vdd} 8030p 0 8500p 0 8530p {vdd} 10000p {vdd} 10030p 0 12000p 0 12030p {vdd} 13000p {vdd} 13030p 0 13500p 0 13530p {vdd}) td={delay}
.ends tb_sources

* CMOS data through 1 kohm into a CML pair, as from cmos2cml
.subckt tb_datastage IN INB OUTP OUTN VDDA VSS
Rin IN gate 1k
Rinb INB gateb 1k
xload1 OUTN VDDA VSS sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xload2 OUTP VDDA VSS sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xpair1 OUTN gate tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=1
xpair2 OUTP gateb tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=1
xtail tail bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xdiode bias bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Ibias VDDA bias 50u
* estimated wire load
Cwirep OUTP VSS 10f
Cwiren OUTN VSS 10f
.ends tb_datastage

* pre-driver input as the load of each output mux
.subckt tb_predriver INP INN VDDA VSS
* estimated wire load
Cwirep INP VSS 20f
Cwiren INN VSS 20f
xpair1 outn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xpair2 outp INN tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xload1 outn VDDA VSS sky130_fd_pr__res_high_po_1p41 L=0.53 mult=1 m=1
xload2 outp VDDA VSS sky130_fd_pr__res_high_po_1p41 L=0.53 mult=1 m=1
xtail tail bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
xdiode bias bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Ibias VDDA bias 50u
.ends tb_predriver

.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/retime.sp

* one copy: clock path, the rest of the lane's clock load (phase_det, duty_det, cml2cmos) as five latch
* clock pairs, data stages, retime and pre-driver loads
.subckt tb_copy SOURCEP SOURCEN RPHASE EP EN OP ON MAINP MAINN POSTP POSTN VDDA VDDD VSS delay=0
Rsourcep SOURCEP clkp 50
Rsourcen SOURCEN clkn 50
xpath clkp clkn VSS VSS VSS VSS VSS VSS ckp ckn irefclock VDDA VSS clock_path
Iclock VDDA irefclock 150u
Vlevel level VSS {vdd-0.4}
xload1 VDDA level ckp ckn l1p l1n iref1 VDDA VSS cml_latch
xload2 VDDA level ckp ckn l2p l2n iref2 VDDA VSS cml_latch
xload3 VDDA level ckp ckn l3p l3n iref3 VDDA VSS cml_latch
xload4 VDDA level ckp ckn l4p l4n iref4 VDDA VSS cml_latch
xload5 VDDA level ckp ckn l5p l5n iref5 VDDA VSS cml_latch
Iload1 VDDA iref1 50u
Iload2 VDDA iref2 50u
Iload3 VDDA iref3 50u
Iload4 VDDA iref4 50u
Iload5 VDDA iref5 50u
xsources even evenb odd oddb VSS tb_sources delay={delay}
xevenstage even evenb EP EN VDDA VSS tb_datastage
xoddstage odd oddb OP ON VDDA VSS tb_datastage
xretime EP EN OP ON ckp ckn RPHASE MAINP MAINN POSTP POSTN irefretime VDDA VDDD VSS retime
Iretime VDDA irefretime 800u
xmainload MAINP MAINN VDDA VSS tb_predriver
xpostload POSTP POSTN VDDA VSS tb_predriver
.ends tb_copy

xa sourcep sourcen rphase epa ena opa ona mainpa mainna postpa postna vdda vddd vss tb_copy delay={phase_a}
xb sourcep sourcen rphase epb enb opb onb mainpb mainnb postpb postnb vdda vddd vss tb_copy delay={phase_b}

.control
set num_threads=1
set norefvalue
set summary = ( )
let vhigh = @vdd[dc]
compose serial values 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0
foreach rphase 0 1
  let level = $rphase * vhigh
  alter vrphase dc = $&level
  tran 2p 16n
  linearize v(mainpa) v(mainna) v(postpa) v(postna) v(epa) v(ena) v(opa) v(ona) v(xa.xretime.cksp) v(xa.xretime.cksn) v(xa.ckp) v(xa.ckn) v(mainpb) v(mainnb) v(postpb) v(postnb) v(epb) v(enb) v(opb) v(onb) v(xb.xretime.cksp) v(xb.xretime.cksn) v(xb.ckp) v(xb.ckn) v(xa.xretime.even2p) v(xa.xretime.even2n) v(xa.xretime.evenlp) v(xa.xretime.evenln) v(xa.xretime.oddlp) v(xa.xretime.oddln) v(xa.xretime.oddlhp) v(xa.xretime.oddlhn) v(xa.xretime.evenlhp) v(xa.xretime.evenlhn) v(xa.xretime.oddlhlp) v(xa.xretime.oddlhln) v(xb.xretime.even2p) v(xb.xretime.even2n) v(xb.xretime.evenlp) v(xb.xretime.evenln) v(xb.xretime.oddlp) v(xb.xretime.oddln) v(xb.xretime.oddlhp) v(xb.xretime.oddlhn) v(xb.xretime.evenlhp) v(xb.xretime.evenlhn) v(xb.xretime.oddlhlp) v(xb.xretime.oddlhln)
  foreach copy a b
    let main = v(mainp{$copy}) - v(mainn{$copy})
    let post = v(postp{$copy}) - v(postn{$copy})
    let even = v(ep{$copy}) - v(en{$copy})
    let odd = v(op{$copy}) - v(on{$copy})
    let clock = v(x{$copy}.xretime.cksp) - v(x{$copy}.xretime.cksn)
    let pins = v(x{$copy}.ckp) - v(x{$copy}.ckn)
    let t = time
    let n = length(t)
    let step = t[1] - t[0]

    * crossings
    let clockrise = vector(64) * 0
    let evencross = vector(64) * 0
    let oddcross = vector(64) * 0
    let maincross = vector(128) * 0
    let nclock = 0
    let neven = 0
    let nodd = 0
    let nmain = 0
    let pinsrise = vector(64) * 0
    let npins = 0
    let lastpins = 0
    let select = 0
    let i = 1
    while i lt n
      if pins[i-1] * pins[i] lt 0
        let lastpins = t[i-1] + step * pins[i-1] / (pins[i-1] - pins[i])
        if pins[i] gt 0
          let pinsrise[npins] = lastpins
          let npins = npins + 1
        end
      end
      if (clock[i-1] lt 0) & (clock[i] ge 0)
        let clockrise[nclock] = t[i-1] + step * clock[i-1] / (clock[i-1] - clock[i])
        let select = clockrise[nclock] - lastpins
        let nclock = nclock + 1
      end
      if even[i-1] * even[i] lt 0
        let evencross[neven] = t[i-1] + step * even[i-1] / (even[i-1] - even[i])
        let neven = neven + 1
      end
      if odd[i-1] * odd[i] lt 0
        let oddcross[nodd] = t[i-1] + step * odd[i-1] / (odd[i-1] - odd[i])
        let nodd = nodd + 1
      end
      if (main[i-1] * main[i] lt 0) & (t[i] gt 5n)
        let maincross[nmain] = t[i-1] + step * main[i-1] / (main[i-1] - main[i])
        if nmain eq 0
          let muxdelay = maincross[0] - lastpins
        end
        let nmain = nmain + 1
      end
      let i = i + 1
    end

    * stage-1 margins, from the data crossing to the sampling edge at the latch pins
    let setup = 1
    let hold = 1
    let k = 0
    while k lt nclock
      let edge = clockrise[k]
      if (edge gt 3n) & (edge lt 15.4n)
        let m = 0
        while m lt neven
          if evencross[m] lt edge
            let setup = min(setup, edge - evencross[m])
          else
            let hold = min(hold, evencross[m] - edge)
          end
          let m = m + 1
        end
        let m = 0
        while m lt nodd
          if oddcross[m] lt edge
            let setup = min(setup, edge - oddcross[m])
          else
            let hold = min(hold, oddcross[m] - edge)
          end
          let m = m + 1
        end
      end
      let k = k + 1
    end
    let setup_ps = setup * 1e12
    let hold_ps = hold * 1e12

    * chain timing: first change of each latch output after 6 ns, from the last rising CK edge at the pins
    set timing = "rphase $rphase copy $copy change_after_rising_ck_ps"
    foreach node even2 evenl oddl oddlh evenlh oddlhl
      let probe = v(x{$copy}.xretime.{$node}p) - v(x{$copy}.xretime.{$node}n)
      let i = floor((6n - t[0]) / step)
      let change = 0
      while (i lt n) & (change eq 0)
        if probe[i-1] * probe[i] lt 0
          let change = t[i-1] + step * probe[i-1] / (probe[i-1] - probe[i])
        end
        let i = i + 1
      end
      let edge = 0
      let k = 0
      while k lt npins
        if pinsrise[k] lt change
          let edge = pinsrise[k]
        end
        let k = k + 1
      end
      let phase_ps = 1e12 * (change - edge)
      set timing = "$timing $node $&phase_ps"
    end
    let muxdelay_ps = muxdelay * 1e12
    set timing = "$timing main_after_ck_edge $&muxdelay_ps"
    set summary = ( $summary "$timing" )

    * eye centre of MAIN from its crossings
    let reference = maincross[0]
    let offset = 0
    let k = 0
    while k lt nmain
      let deviation = maincross[k] - reference + 125p
      let offset = offset + deviation - 250p * floor(deviation / 250p) - 125p
      let k = k + 1
    end
    let centre = reference + offset / nmain + 125p

    * decode MAIN and POST at the UI centres
    let mainbits = vector(64) * 0
    let postbits = vector(64) * 0
    let eye = 1
    let count = 0
    let sample = centre
    while sample lt 15.8n
      let index = floor((sample - t[0]) / step + 0.5)
      let mainbits[count] = main[index] gt 0
      let postbits[count] = post[index] gt 0
      let eye = min(eye, abs(main[index]))
      let count = count + 1
      let sample = sample + 250p
    end

    * serial order: best alignment of MAIN against the pattern
    let best = count
    let bestshift = -1
    let shift = 0
    while shift + count le length(serial)
      let errors = 0
      let k = 0
      while k lt count
        let errors = errors + abs(mainbits[k] - serial[k + shift])
        let k = k + 1
      end
      if errors lt best
        let best = errors
        let bestshift = shift
      end
      let shift = shift + 1
    end

    * POST must equal MAIN one UI earlier
    let posterrors = 0
    let k = 1
    while k lt count
      let posterrors = posterrors + abs(postbits[k] - mainbits[k - 1])
      let k = k + 1
    end
    let eye_mv = eye * 1000
    let select_ps = select * 1e12
    set summary = ( $summary "rphase $rphase copy $copy bits $&count main_order_errors $&best main_shift $&bestshift post_delay_errors $&posterrors stage1_setup_ps $&setup_ps stage1_hold_ps $&hold_ps main_eye_centre_mv $&eye_mv select_delay_ps $&select_ps" )
  end
end
foreach entry $summary
  echo "RESULT $entry"
end
.endc
.end
