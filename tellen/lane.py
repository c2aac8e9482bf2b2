"""Lane bench: block runs choose the codes, then PRBS7 crosses the whole transistor lane."""

import resource
from concurrent.futures import ThreadPoolExecutor
import shutil
import sys
from pathlib import Path

import numpy as np

from tellen import bench, measure, pda, prbs
from tellen import channel as channel_model
from tellen.bench import BenchError

UI = 250e-12
BIT_RATE = 1 / UI
COMPARED_BITS = 130          # bits sliced and compared after start-up
START_BITS = 132             # reset, PRBS fill and pipeline latency before the window
RETIME_TAIL = 2e-9           # retime margins and mux-pin duty end this long before the window, so that
                             # every sampling edge has a transition after it (PRBS7's longest run: 1.75 ns)
DCC_PROBES = (-16, 0, 16)    # duty trim codes of the clock runs
CLOCK_STOP = 12e-9           # 20 clock cycles after 2 ns of settling
VVP = bench.ROOT / "build" / "rtl" / "lane_word.vvp"

AMP_MAX = 7
NEAR_END_SWING = 0.7       # Vppd at amp 7 into a matched line
CAL_DISAGREEMENT = 8       # fine steps between the two SWAP searches


def bits(value, width):
    """Code as a list of bits, MSB first."""
    if not 0 <= value < 2 ** width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


class Codes(dict):
    """Static codes of a lane run, tied with kit tie cells."""

    WIDTHS = {"amp": 3, "post": 4, "idle": 1, "rtrim": 6, "cal": 8, "dcc": 6, "rphase": 1,
              "swap": 1, "zcmpclk": 1, "chop": 1, "dcmpclk": 1}

    def pins(self):
        for name, width in self.WIDTHS.items():
            value = self[name]
            if name == "dcc":
                value &= 0x3F          # two's complement
            for position, bit in zip(range(width - 1, -1, -1), bits(value, width)):
                pin = name if width == 1 else f"{name}{position}"
                yield pin, bit

    def tie_cells(self):
        lines = ["* static codes from kit tie cells"]
        for pin, bit in self.pins():
            hi, lo = (pin, f"{pin}_lo") if bit else (f"{pin}_hi", pin)
            lines.append(f"xtie_{pin} VSS VSS VDDD VDDD {hi} {lo} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines) + "\n"

    def port_list(self):
        return " ".join(pin for pin, _ in self.pins())


# preset from the channel's own pulse response (the link model takes over once built)

def channel_pulse(samples_per_ui=32, count=2 ** 14):
    step = UI / samples_per_ui
    time = np.arange(count) * step
    source = channel_model.trapezoid(time, UI, 30e-12, 200e-12)
    frequency = np.fft.rfftfreq(count, step)
    transfer = channel_model.channel_transfer(frequency)
    return np.fft.irfft(np.fft.rfft(source) * transfer / 2, count)


def pick_preset():
    post, eyes = pda.pick_post(channel_pulse(), 32)
    return post, eyes[post]


# the whole lane

SUPPLIES = (("vdda", "VDDA"), ("vddd", "VDDD"), ("vdddrv", "VDDDRV"))


def bench_sources(vdd):
    """Package supply, 2 GHz bench clock and reset pin, shared by the lane and the clock runs."""
    period = 2 * UI
    return f"""
* supply at the package pins
vvdda vdda_pkg 0 {vdd}
vvddd vddd_pkg 0 {vdd}
vvdddrv vdddrv_pkg 0 {vdd}
vvss vss_pkg 0 0
xsupply vdda_pkg vddd_pkg vdddrv_pkg vss_pkg VDDA VDDD VDDDRV VSS supply_net

* 2 GHz bench clock through 50 ohm with 30 ps edges, 0.8 V open-circuit swing a side around VDDA - 0.2 V
vclkp clkp_src 0 pulse({vdd - 0.6:.3f} {vdd + 0.2:.3f} 0 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
vclkn clkn_src 0 pulse({vdd + 0.2:.3f} {vdd - 0.6:.3f} 0 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
rclkp clkp_src CLKP 50
rclkn clkn_src CLKN 50

* reset pin: low at the operating point, so that the divider holds its clocks at clean levels
* there; a 200 ps high pulse then gives the RTL's asynchronous resets a falling edge, as a
* power-on reset does; released at 3 ns
vrst rst_src 0 pwl(0 0 100p 0 200p {vdd} 300p {vdd} 400p 0 3n 0 3.1n {vdd})
rrst rst_src RSTB_PAD 1k
"""


# clock runs: duty against dcc, and the retime phase

BIAS_OUTPUTS = 40


def bias_outputs(**loads):
    """bias_ref with 50 uA outputs tied to each IREF net by count; spare outputs shorted to VDDA."""
    nets = [net for net, count in loads.items() for _ in range(count)]
    if len(nets) > BIAS_OUTPUTS:
        raise BenchError(f"bias_ref has {BIAS_OUTPUTS} outputs, {len(nets)} asked for")
    nets += ["VDDA"] * (BIAS_OUTPUTS - len(nets))
    lines, line = [], "xbias"
    for net in nets + ["VDDA", "VSS", "bias_ref"]:
        if len(line) + len(net) > 100:
            lines.append(line)
            line = "+"
        line += " " + net
    return "\n".join(lines + [line])

def clock_deck(corner, codes):
    """Clock path with its real CML loads: retime chain on static data, cml2cmos and divider,
    duty and phase detectors."""
    vdd = corner.vdd
    return corner.head(f"tellen-drive clock path, dcc {codes['dcc']}") + bench_sources(vdd) + f"""
{codes.tie_cells()}
xrstb RSTB_PAD VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__buf_2
{bias_outputs(ib_ret=16, ib_clk=3, ib_c2c=1, ib_e2c=1, ib_o2c=1, ib_duty=1, ib_phase=1)}
xclock CLKP CLKN dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 CKP CKN ib_clk VDDA VSS clock_path
xc2c CKP CKN CK2G ib_c2c VDDA VDDD VSS cml2cmos
xdiv CK2G RSTB CK1G CK1GB CK500 CK500B CK250 CK250B CK125 CK125B VDDD VSS clk_div
xe2c VSS EP EN ib_e2c VDDA VDDD VSS cmos2cml
xo2c VDDD OP ON ib_o2c VDDA VDDD VSS cmos2cml
xretime EP EN OP ON CKP CKN rphase MAINP MAINN POSTP POSTN ib_ret VDDA VDDD VSS retime
cmainp MAINP VSS 20f
cmainn MAINN VSS 20f
cpostp POSTP VSS 20f
cpostn POSTN VSS 20f
xduty CKP CKN chop dcmpclk DUTY_HI ib_duty VDDA VDDD VSS duty_det
xphase CK1G CKP CKN EARLY ib_phase VDDA VDDD VSS phase_det

.control
set num_threads=1
option noinit klu
tran 2p {CLOCK_STOP:.4e} 0 5p
wrdata clock.txt v(CKP) v(CKN) v(EARLY)
.endc
.end
"""


def run_clock(corner, codes, folder):
    bench.run_ngspice(folder, "clock", clock_deck(corner, codes), expect=["clock.txt"])
    time, traces = measure.load_wrdata(folder / "clock.txt", ["ckp", "ckn", "early"])
    duty = measure.duty_cycle(time, traces["ckp"] - traces["ckn"], 2e-9, CLOCK_STOP - 0.3e-9)
    early = traces["early"][time > CLOCK_STOP - 2e-9]
    if early.max() - early.min() > corner.vdd / 2:
        raise BenchError("EARLY moved during the last 2 ns of the clock run")
    return duty, int(early.mean() > corner.vdd / 2)


def find_clock_codes(corner, codes):
    """dcc from a line through duty at three codes, rphase from EARLY (rphase = EARLY)."""
    with ThreadPoolExecutor(len(DCC_PROBES)) as pool:
        runs = {dcc: pool.submit(run_clock, corner, Codes(codes, dcc=dcc), corner.dir / f"clock_dcc{dcc}")
                for dcc in DCC_PROBES}
    duties = {dcc: run.result()[0] for dcc, run in runs.items()}
    early = runs[0].result()[1]
    slope, offset = np.polyfit(list(duties), list(duties.values()), 1)
    if not slope > 0:
        raise BenchError(f"duty does not rise with dcc: {duties}")
    dcc = int(np.clip(round((0.5 - offset) / slope), -32, 31))
    return dcc, early, duties, slope


def ideal_supplies(vdd):
    """Block runs without the package: ideal rails on chip."""
    return "".join(f"v{rail.lower()} {rail} 0 {level}\n"
                   for rail, level in (("VDDA", vdd), ("VDDD", vdd), ("VDDDRV", vdd), ("VSS", 0)))


def operating_points(steps):
    return "\n".join([".control", "set num_threads=1", "option klu", *steps, ".endc", ".end", ""])


# calibration: rtrim against RCAL at 25 C, then cal on the bridge at the corner's temperature
#
# Each search is a successive approximation run inside one ngspice deck, one operating point a
# bit, as the sequencer makes it: 6 points for rtrim, 8 for cal (2 coarse bits tried at fine
# mid-scale, then 6 fine bits). Every probe is echoed, and the search is replayed here from the
# echoed values, so that a fault in the deck's control script can't pass unseen.

# what each search compares; names are the echoed quantities
RISES = {
    # rtrim: the code rises while the 50 ohm pad drop exceeds the trimmed reference's
    "rtrim": ("pad > reference - replica", lambda replica, other, reference, pad: pad > reference - replica),
    # cal (ZCMP = 1): the code rises while the replica difference exceeds the reference drop
    "cal": ("(replica - other) > (reference - replica)",
            lambda replica, other, reference, pad: (replica - other) > (reference - replica)),
}
COARSE = {"rtrim": 0, "cal": 2}     # top bits tried with the fine bits at mid-scale


def sar_steps(sweep, vdd, names):
    """ngspice control lines of the successive approximation over `sweep`."""
    width = Codes.WIDTHS[sweep]
    fine = width - COARSE[sweep]
    condition, _ = RISES[sweep]
    steps = ["let code = 0",
             f"foreach pos {' '.join(str(position) for position in range(width - 1, -1, -1))}",
             "let trial = code + 2^$pos",
             "let point = trial",
             f"if $pos >= {fine}", f"let point = trial + {2 ** (fine - 1)}", "end",
             f"foreach k {' '.join(str(position) for position in range(width))}",
             "let bit = floor(point / 2^$k) - 2 * floor(point / 2^($k + 1))",
             f"let level = {vdd} * bit",
             f"alter v{sweep}$k dc = $&level",
             "end",
             "op"]
    steps += [f"let {name} = {node}" for name, node in names.items()]
    steps += [f"echo probe $&point {' '.join('$&' + name for name in names)}",
              f"if {condition}", "let code = trial", "end",
              "destroy all",
              "end",
              "echo result $&code"]
    return steps


def bridge_deck(corner, codes, temp, rcal, sweep, swap):
    """zcal on its own DAC copy, codes from static sources, a successive approximation of `sweep`."""
    vdd = corner.vdd
    fixed = Codes(codes, swap=swap)
    sources = []
    for pin, bit in fixed.pins():
        if pin.startswith(sweep) and pin[len(sweep):].isdigit():
            sources.append(f"v{pin} {pin} 0 0")
        else:
            sources.append(f"v{pin} {pin} 0 {vdd * bit}")
    load = "rcal RCAL 0 50" if rcal else "* RCAL pad open: zcal's own pull-up holds it, mission mode"
    a, b = ("1", "2") if swap == 0 else ("2", "1")
    names = {"replica": f"v(xzcal.rep{a})", "other": f"v(xzcal.rep{b})",
             "reference": f"v(xzcal.reft{a})", "pad": "v(rcal)"}
    return corner.head(f"tellen-drive calibration bridge, {sweep} search, swap {swap}", temp=temp) + f"""
{ideal_supplies(vdd)}{chr(10).join(sources)}
{load}
{bias_outputs(ib_dacz=1, ib_zcal=1)}
xdacz cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dacz ICALR VDDA VDDA VDDD VSS bias_dac
xzcal ICALR rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 swap zcmpclk RCAL ZCMP ib_zcal VDDA VDDD VDDDRV VSS zcal

{operating_points(sar_steps(sweep, vdd, names))}"""


def replay(sweep, probes):
    """The successive approximation again from the echoed probes; returns the code it reaches."""
    width = Codes.WIDTHS[sweep]
    fine = width - COARSE[sweep]
    _, rises = RISES[sweep]
    code = 0
    for position, (probe, values) in zip(range(width - 1, -1, -1), probes):
        trial = code | (1 << position)
        expected = trial | (1 << (fine - 1)) if position >= fine else trial
        if probe != expected:
            raise BenchError(f"{sweep} search probed code {probe} where {expected} was due")
        if rises(*values):
            code = trial
    return code


def run_bridge(corner, codes, temp, rcal, sweep, swap, name):
    """One search; returns the code and the probes (code, replica, other, reference, pad)."""
    folder = corner.dir / name
    log = bench.run_ngspice(folder, "bridge", bridge_deck(corner, codes, temp, rcal, sweep, swap))
    probes, results = [], []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["probe"]:
            if len(fields) != 6:
                raise BenchError(f"{name}: garbled probe line: {line}")
            probes.append((int(float(fields[1])), [float(field) for field in fields[2:]]))
        elif fields[:1] == ["result"]:
            results.append(int(float(fields[1])))
    if len(probes) != Codes.WIDTHS[sweep] or len(results) != 1:
        raise BenchError(f"{name}: expected {Codes.WIDTHS[sweep]} probes and one result, "
                         f"found {len(probes)} and {len(results)}")
    code = replay(sweep, probes)
    if code != results[0]:
        raise BenchError(f"{name}: the deck's search gave {results[0]}, its probes give {code}")
    return code, probes


def find_rtrim(corner, codes):
    """Production step at 25 C: the trimmed reference against 50 ohm on RCAL."""
    return run_bridge(corner, codes, 25, True, "rtrim", 0, "rtrim")


def find_cal(corner, codes):
    """Coarse then fine search of cal in both SWAP states, as the sequencer does; returns both."""
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(run_bridge, corner, codes, None, False, "cal", swap, f"cal_swap{swap}")
                for swap in (0, 1)]
    found = [run.result()[0] for run in runs]
    for code in found:
        if code & 0x3F in (0, 0x3F):
            raise BenchError(f"cal search ended at fine code {code & 0x3F}: out of range")
    return found


# output stage at both static data states

TAILS = [f"xmt{unit}{group}" for group in ("main", "p0", "p1", "p2", "p3") for unit in (7, 3, 6, 12)]
SIDES = {"p": ("xmfp", "xmskp", "xmpsp", "xmpcp", "xmwnmain"), "n": ("xmfn", "xmskn", "xmpsn", "xmpcn", "xmwpmain")}


def driver_deck(corner, codes):
    """Pre-drivers, driver, its DAC and the channel's DC load, at data 1 and data 0 (operating points)."""
    vdd = corner.vdd

    def margin(device, model="nfet_01v8"):
        at = f"@m.xdriver.{device}.msky130_fd_pr__{model}"
        return f"abs({at}[vds]) - abs({at}[vdsat])"

    steps = []
    for state in (1, 0):
        steps += [f"alter vdata dc = {vdd * state}", "op",
                  "let tail = 10", *[f"let tail = min(tail, {margin(tail)})" for tail in TAILS]]
        for side, (follower, sink, source, cascode, switch) in SIDES.items():
            steps += [f"let level = v(pad{side})",
                      f"let ifollow = 1e3 * @m.xdriver.{follower}.msky130_fd_pr__nfet_01v8_lvt[id]",
                      f"let sink = {margin(sink)}", f"let source = {margin(source, 'pfet_01v8')}",
                      f"let cascode = {margin(cascode, 'pfet_01v8')}", f"let switch = {margin(switch)}",
                      f"echo state {state} {side} $&level $&ifollow $&tail $&switch $&sink $&source $&cascode"]
        steps.append("destroy all")
    return corner.head("tellen-drive output stage, static data states") + f"""
{ideal_supplies(vdd)}vdata data 0 {vdd}
{codes.tie_cells()}
{bias_outputs(ib_e2c=1, ib_o2c=1, ib_pdm=1, ib_pdp=1, ib_dac=1)}
xmain data MAINP MAINN ib_e2c VDDA VDDD VSS cmos2cml
xpost data POSTP POSTN ib_o2c VDDA VDDD VSS cmos2cml
xpdmain MAINP MAINN MP MN ib_pdm VDDA VSS predrv
xpdpost POSTN POSTP PP PN ib_pdp VDDA VSS predrv
xdac cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dac ICAL ITAIL VDDA VDDD VSS bias_dac
xdriver MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1
+ rtrim0 ICAL ITAIL PADP PADN VDDA VDDD VDDDRV VSS tx_driver
xchannel PADP PADN FARP FARN VSS channel lbond=1.2n

{operating_points(steps)}"""


def driver_headroom(corner, codes):
    """Follower current and Vds - Vdsat margins, each side at pad high and pad low."""
    log = bench.run_ngspice(corner.dir / "driver", "driver", driver_deck(corner, codes))
    rows = [line.split() for line in log.splitlines() if line.startswith("state ")]
    if len(rows) != 4 or any(len(row) != 10 for row in rows):
        raise BenchError("driver operating points: expected four state lines")
    figures = {}
    worst = {}
    for _, state, side, level, ifollow, *margins in rows:
        values = [float(value) for value in (level, ifollow, *margins)]
        high = values[0] == max(float(row[3]) for row in rows if row[2] == side)
        where = "high" if high else "low"
        figures[f"ifollow_{side}_pad_{where}_ma"] = values[1]
        for name, value in zip(("tail", "switch", "sink", "psource", "pcascode"), values[2:]):
            key = f"margin_{name}_pad_{where}_mv"
            worst[key] = min(worst.get(key, np.inf), value * 1e3)
    figures.update(worst)
    return figures


def lane_deck(corner, codes, stop):
    """Whole transistor lane: supply, clock, reset, RTL word, lane, channel.

    The operating point is taken with the reset pin low, so that the divider's clocks and the RTL
    bridges sit at clean levels; at ss_cold it converges through source stepping.
    """
    vdd = corner.vdd
    return corner.head("tellen-drive lane, PRBS7 through the transistor lane and channel") + bench_sources(vdd) + f"""

* RCAL pad open in mission mode: zcal's own pull-up holds it

{codes.tie_cells()}
* RTL word source: divider clocks in, word out through the bridges
abridge_in [CK250 CK125 RSTB] [ck250_d ck125_d rstb_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aword [ck250_d ck125_d rstb_d]
+ [{' '.join(f'w{index}_d' for index in range(15, -1, -1))}] word
.model word d_cosim simulation="ivlng" sim_args=["lane_word.vvp"] delay=300p
abridge_out [{' '.join(f'w{index}_d' for index in range(15, -1, -1))}]
+ [{' '.join(f'W{index}' for index in range(15, -1, -1))}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

xlane {' '.join(f'W{index}' for index in range(16))} CLKP CLKN RSTB_PAD
+ {codes.port_list()} RCAL
+ PADP PADN CK250 CK125 RSTB EARLY ZCMP DUTY_HI VDDA VDDD VDDDRV VSS tx_lane

xchannel PADP PADN FARP FARN 0 channel lbond=1.2n

.control
set num_threads=1
option noinit klu
tran 2p {stop:.4e} 0 10p
wrdata lane.txt v(FARP) v(FARN) v(VDDDRV) v(VSS) i(vvdda) i(vvddd) i(vvdddrv) v(PADP) v(PADN)
wrdata retime.txt v(xlane.EP) v(xlane.EN) v(xlane.OP) v(xlane.ON) v(xlane.xretime.cksp) v(xlane.xretime.cksn) v(xlane.CKP) v(xlane.CKN)
.endc
.end
"""


def ngspice_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_lane(corner, codes):
    folder = corner.dir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: build the RTL first (make rtl)")
    shutil.copy(VVP, folder / "lane_word.vvp")
    stop = (START_BITS + COMPARED_BITS + 2) * UI
    before = ngspice_cpu_seconds()
    bench.run_ngspice(folder, "lane", lane_deck(corner, codes, stop), expect=["lane.txt", "retime.txt"])
    cpu = ngspice_cpu_seconds() - before
    names = ["farp", "farn", "vdddrv", "vss", "ivdda", "ivddd", "ivdddrv", "padp", "padn"]
    time, traces = measure.load_wrdata(folder / "lane.txt", names)
    figures = analyse_lane(corner, time, traces, folder, cpu)
    names = ["ep", "en", "op", "on", "cksp", "cksn", "ckp", "ckn"]
    time, traces = measure.load_wrdata(folder / "retime.txt", names)
    figures.update(analyse_retime(time, traces))
    return figures


def analyse_retime(time, traces):
    """Stage-1 margins of the retime (edge to edge at the latch pins) and duty at the mux clock pins."""
    t_start, t_stop = START_BITS * UI, (START_BITS + COMPARED_BITS) * UI - RETIME_TAIL
    data = np.concatenate([measure.crossings(time, traces["ep"] - traces["en"]),
                           measure.crossings(time, traces["op"] - traces["on"])])
    # the stage-1 master latch closes when cksp rises above cksn
    samples = measure.crossings(time, traces["cksp"] - traces["cksn"], 0.0, 1)
    margins = measure.sampling_margins(data, samples, t_start, t_stop)
    duty = measure.duty_cycle(time, traces["ckp"] - traces["ckn"], t_start, t_stop)
    return {"retime_setup_ps": margins.setup * 1e12, "retime_hold_ps": margins.hold * 1e12,
            "duty_mux_pins_pct": duty * 100}


def analyse_lane(corner, time, traces, folder, cpu):
    diff = traces["farp"] - traces["farn"]
    t_first = (START_BITS + 0.5) * UI
    n_bits = COMPARED_BITS
    phase = measure.best_phase(time, diff, UI, t_first, n_bits)
    received = measure.slice_bits(time, diff, UI, t_first, n_bits, phase)
    reference = prbs.prbs_bits(7, n_bits + 254)
    alignment = measure.align_and_compare(received, reference, max_shift=254)
    sent = reference[alignment.shift:alignment.shift + n_bits]
    eye = measure.eye_opening(time, diff, UI, t_first, n_bits, sent)
    rail = traces["vdddrv"] - traces["vss"]
    t_stop = t_first + n_bits * UI
    ripple = measure.ripple_pp(time, rail, t_first, t_stop)
    supplies = [(corner.vdd, traces[f"i{name}"]) for name, _ in SUPPLIES]
    energy = measure.energy_per_bit(time, supplies, t_first, t_stop, BIT_RATE)
    measure.plot_eye(time, diff, UI, t_first + (eye.phase - 0.5) * UI, n_bits, folder / "eye.png",
                     f"far-end eye, {corner.name}, {n_bits} bits")
    return {
        "bits_compared": alignment.bits_compared,
        "bit_errors": alignment.bit_errors,
        "eye_height_mvppd": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "ripple_mvpp": ripple * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        "lane_cpu_s": cpu,
    }


def main():
    corner = bench.Corner()
    post, channel_eye = pick_preset()
    codes = Codes(amp=AMP_MAX, post=post, idle=0, rtrim=0, cal=0, dcc=0, rphase=0,
                  swap=0, zcmpclk=0, chop=0, dcmpclk=0)
    # the pulse is per volt of differential source EMF, which is twice the near-end swing into the match
    figures = {"channel_eye_estimate_mvppd": channel_eye.height * NEAR_END_SWING * 1e3}

    codes["rtrim"], _ = find_rtrim(corner, codes)
    with ThreadPoolExecutor(1) as pool:
        cal_run = pool.submit(find_cal, corner, codes)
        dcc, early, duties, slope = find_clock_codes(corner, codes)
        cal_swap0, cal_swap1 = cal_run.result()
    if abs(cal_swap0 - cal_swap1) > CAL_DISAGREEMENT:
        raise BenchError(f"cal searches disagree: {cal_swap0} and {cal_swap1}")
    codes.update(dcc=dcc, rphase=early, cal=(cal_swap0 + cal_swap1 + 1) // 2)
    figures.update(cal_swap0=cal_swap0, cal_swap1=cal_swap1)
    figures.update({f"duty_at_dcc_{'m' if code < 0 else ''}{abs(code)}_pct": duty * 100
                    for code, duty in duties.items()})
    figures["duty_slope_pct_per_code"] = slope * 100
    figures["early"] = early

    figures.update(driver_headroom(corner, codes))
    figures.update(run_lane(corner, codes))
    figures.update({f"code_{name}": value for name, value in codes.items()})
    bench.emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
