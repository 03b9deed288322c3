"""Block simulations at a corner that give the behavioural model its parameters."""

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

from . import fits, pwm, spice
from .record import LP_SETTLE, LP_ZERO_STOP, SETTLE, ZERO_RUN, ZERO_STOP

GAINS = (1.25, 1.5, 2.0, 3.0, 4.0)
RAMP_CURRENTS = (32e-9, 80e-9, 160e-9, 288e-9)
SWITCH_SWING = 0.1
SWITCH_SETTLE = 40e-6
SWITCH_PERIODS = 8

BLOCKS = """\
.include {header}
.include {netlist}
.option num_threads=1
vdd vdd 0 {{vdd}}
vss vss 0 0
vpd pdsource 0 0
rpd pdsource pd 1k
vlp lpsource 0 {lp_level}
rlp lpsource lp 1k
ibias vdd ibias 500n
rbias vdd ibias 1g
xbias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp adsm_bias
"""


def lp_corner(corner):
    """The same corner with lp high, its runs in a folder of their own."""
    folder = corner.folder / "lp"
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder, lp=True)


def block_deck(corner, name, body):
    header = corner.folder / f"{name}.header.spice"
    header.write_text(spice.header_at(corner, corner.temp, corner.vdd))
    return f"{name}\n" + BLOCKS.format(header=header, netlist=corner.netlist, lp_level=f"{corner.vdd:g}" if corner.lp else 0) + body


def columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise pwm.MeasurementError(f"unreadable table {path}: {error}") from None
    if table.shape[0] < 4 or table.shape[1] < 2 * count:
        raise pwm.MeasurementError(f"{path} holds too few samples")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


def transconductor(corner, common_mode):
    """Offset, G_m, a2, a3 and differential output conductance with the outputs held at the loop's common mode."""
    body = f"""\
xgm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
vhold hold 0 {common_mode:.4f}
vdifference difference 0 0
eholdp holdp hold difference 0 0.5
eholdn holdn hold difference 0 -0.5
vholdp holdp intp 0
vholdn holdn intn 0
vinput input 0 0
vcommon common 0 1.0
esignalp signalp common input 0 0.5
esignaln signaln common input 0 -0.5
rsourcep signalp inp 1k
rsourcen signaln inn 1k
.control
dc vinput -0.4 0.4 0.01
let current = (i(vholdn) - i(vholdp)) / 2
wrdata gm_sweep.txt current
dc vdifference -0.15 0.15 0.01
let current = (i(vholdn) - i(vholdp)) / 2
wrdata gm_output.txt current
.endc
.end
"""
    spice.run(corner, "gm_sweep", block_deck(corner, "gm_sweep", body))
    voltage, current = columns(corner.folder / "gm_sweep.txt", 1)
    difference, output = columns(corner.folder / "gm_output.txt", 1)
    return fits.transfer(voltage, current) + (fits.output_conductance(difference, output),)


def capacitance(corner):
    """Differential capacitance of the integrator nodes, loads included, from two current slopes."""
    body = """\
xgm vdd vss common common intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
vcommon common 0 1.0
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp pd adsm_comparator
* the dac's sources are off so that only its switches load the nodes
xdac vdd vss outp outn intp intn trim0 trim1 trim2 vdd vss pd adsm_dac
vtrim trim0 0 0
rtrim1 trim0 trim1 1k
rtrim2 trim0 trim2 1k
cloadp outp vss 100f
cloadn outn vss 100f
iramp vss intp pwl(0 0 20u 0 20.01u 40n 25u 40n 25.01u -40n 35u -40n 35.01u 40n 40u 40n 40.01u 0)
iramn intn vss pwl(0 0 20u 0 20.01u 40n 25u 40n 25.01u -40n 35u -40n 35.01u 40n 40u 40n 40.01u 0)
.control
set numdgt=15
tran 10n 41u
let vd = v(intp) - v(intn)
wrdata capacitance.txt vd
.endc
.end
"""
    spice.run(corner, "capacitance", block_deck(corner, "capacitance", body))
    time, voltage = columns(corner.folder / "capacitance.txt", 1)
    slopes = []
    for start, stop in ((21e-6, 24.5e-6), (26e-6, 34.5e-6), (36e-6, 39.5e-6)):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise pwm.MeasurementError("the capacitance ramp has too few samples")
        slopes.append(np.polyfit(time[inside], voltage[inside], 1)[0])
    rising = 0.5 * (slopes[0] + slopes[2])
    if not rising > 0 > slopes[1]:
        raise pwm.MeasurementError(f"the integrator slopes have the wrong signs: {slopes}")
    return 80e-9 / (rising - slopes[1])


def noise_density(corner):
    """Input-referred density of the transconductor with its real loads, and its 1 Hz to 1 kHz total."""
    body = """\
xgm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp pd adsm_comparator
coutp outp vss 100f
coutn outn vss 100f
vinput input 0 dc 0 ac 1
vcommon common 0 1.0
esignalp signalp common input 0 0.5
esignaln signaln common input 0 -0.5
rsourcep signalp inp 1k
rsourcen signaln inn 1k
rdc intp intn 1e12 noisy=0
.control
noise v(intp,intn) vinput dec 20 1 1k 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let total = 1e6 * inoise_total
echo "noise_uvrms = $&total"
.endc
.end
"""
    result = spice.run(corner, "noise_density", block_deck(corner, "noise_density", body))
    frequency, density = columns(corner.folder / "noise_density.txt", 1)
    flicker, white = fits.flicker_white(frequency, density ** 2)
    return flicker, white, spice.value(result, "noise_uvrms")


def dac_current(corner, code, common_mode):
    """I_DAC at the code with the integrator nodes at the loop's common mode."""
    text = (spice.ROOT / "benches" / "dac.sp").read_text()
    if ".param hold = 1.2" not in text:
        raise spice.SimulationError("benches/dac.sp holds its integrator nodes in a way this script does not know")
    text = text.replace(".param hold = 1.2", f".param hold = {common_mode:.4f}").split("\n", 1)[1]
    if corner.lp:
        if "vlp lpsource 0 0\n" not in text:
            raise spice.SimulationError("benches/dac.sp sets lp in a way this script does not know")
        text = text.replace("vlp lpsource 0 0\n", f"vlp lpsource 0 {corner.vdd:g}\n")
    header = corner.folder / "dac_current.header.spice"
    header.write_text(spice.header_at(corner, corner.temp, corner.vdd))
    deck = f"dac_current\n.include {header}\n.include {corner.netlist}\n{text}"
    return 1e-9 * spice.value(spice.run(corner, "dac_current", deck), f"idac_code{code}_na")


def dac_switching(corner, code, common_mode, frequency):
    """Charge per toggle and volt of integrator difference that the DAC's common nodes carry from one side to the other."""
    high = corner.vdd
    period = 1 / frequency
    toggle = f"pulse(0 {high:g} 0 5n 5n {period / 2 - 5e-9:.6g} {period:.6g})"
    untoggle = f"pulse({high:g} 0 0 5n 5n {period / 2 - 5e-9:.6g} {period:.6g})"
    cases = [(difference, state) for state in ("toggled", "high", "low") for difference in (-SWITCH_SWING, SWITCH_SWING)]
    levels = [code & 1, code >> 1 & 1, code >> 2 & 1]
    trims = "\n".join(f"rtrim{bit} {'vdd' if level else 'vss'} trim{bit} 1k" for bit, level in enumerate(levels))
    start = np.ceil(SWITCH_SETTLE * frequency) * period
    stop = start + SWITCH_PERIODS * period

    def case(index):
        difference, state = cases[index]
        positive, negative = {"toggled": (toggle, untoggle), "high": (f"dc {high:g}", "dc 0"),
                              "low": ("dc 0", f"dc {high:g}")}[state]
        # the averaged current is a few hundred pA on a 150 nA DAC, so this deck runs tighter than the others
        body = f"""\
.option reltol=1e-5
xdac vdd vss ctlp ctln intp intn trim0 trim1 trim2 vbp_dac vbn_dac pd adsm_dac
vintp intp 0 {common_mode + difference / 2:.5f}
vintn intn 0 {common_mode - difference / 2:.5f}
vctlp ctlpsource 0 {positive}
vctln ctlnsource 0 {negative}
rctlp ctlpsource ctlp 1k
rctln ctlnsource ctln 1k
{trims}
.control
set numdgt=15
tran 5n {stop:.6g}
meas tran currentp avg i(vintp) from={start:.6g} to={stop:.6g}
meas tran currentn avg i(vintn) from={start:.6g} to={stop:.6g}
let current = (currentp - currentn) / 2
echo "switch_current = $&current"
.endc
.end
"""
        name = f"dac_switching_{index}"
        return spice.value(spice.run(corner, name, block_deck(corner, name, body)), "switch_current")

    # one run a case, side by side
    with ThreadPoolExecutor(len(cases)) as pool:
        current = list(pool.map(case, range(len(cases))))
    difference = np.array([-SWITCH_SWING, SWITCH_SWING])
    held = 0.5 * (np.array(current[2:4]) + np.array(current[4:6]))
    return fits.switched_charge(difference, np.array(current[0:2]), held, frequency)


def ramp(current, length):
    """Down, up twice as long, then down twice as long, as a PWL of the ramp current.

    The swing stays near the loop's own, because a comparator driven far past its trip point
    recovers more slowly and reads a longer delay.
    """
    points = [(0, 0), (0.01e-6, -current), (length, -current), (length + 0.01e-6, current),
              (3 * length, current), (3 * length + 0.01e-6, -current), (5 * length, -current),
              (5 * length + 0.01e-6, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def comparator_run(corner, name, common_mode, source, stop):
    body = f"""\
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp pd adsm_comparator
vhold hold 0 {common_mode:.4f}
rholdp hold intp 1g
rholdn hold intn 1g
iramp vss intp {source}
iramn intn vss {source}
* the dac's switches sit on the integrator nodes with its sources off, so their coupling and
* channel charge reach the kick while the dac current leaves the ramp alone
xdac vdd vss outp outn intp intn trim0 trim1 trim2 vdd vss pd adsm_dac
vtrim trimsource vss {{vdd}}
rtrim0 trimsource trim0 1k
rtrim1 trimsource trim1 1k
rtrim2 vss trim2 1k
cloadp outp vss 100f
cloadn outn vss 100f
.control
set numdgt=15
option trtol=1
tran 10n {stop:g}
let vd = v(intp) - v(intn)
wrdata {name}.txt vd v(outp)
.endc
.end
"""
    spice.run(corner, name, block_deck(corner, name, body))
    time, difference, output = columns(corner.folder / f"{name}.txt", 2)
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], difference[keep], output[keep]


def trip_points(corner, common_mode):
    source = "pwl(0 0 0.01u -8n 80u -8n 80.01u 8n 240u 8n 240.01u -8n 400u -8n 400.01u 0)"
    time, difference, output = comparator_run(corner, "trip_points", common_mode, source, 401e-6)
    rising, falling = pwm.edges(time, output, corner.vdd / 2)
    rise = rising[(rising > 80e-6) & (rising < 240e-6)]
    fall = falling[(falling > 240e-6) & (falling < 400e-6)]
    if not (rise.size and fall.size):
        raise pwm.MeasurementError("the comparator did not toggle on the slow ramp")
    return float(np.interp(rise[0], time, difference)), -float(np.interp(fall[0], time, difference))


def edge_delays(corner, common_mode, current, capacitance, trips):
    """Slope, delay, kick and the integrator difference at the edge, for the rising and falling edges at one ramp current."""
    length = 0.2 * capacitance / current
    name = f"delay_{current * 1e9:.0f}n"
    time, difference, output = comparator_run(corner, name, common_mode, ramp(current, length), 5 * length + 1e-6)
    rising, falling = pwm.edges(time, output, corner.vdd / 2)
    found = []
    for edges, trip, sign, start in ((rising, trips[0], 1, length), (falling, -trips[1], -1, 3 * length)):
        edge = edges[(edges > start) & (edges < start + 2 * length)]
        crossings = pwm.edges(time, sign * (difference - trip), 0.0)[0]
        crossing = crossings[(crossings > start) & (crossings < start + 2 * length)]
        if not (edge.size and crossing.size) or edge[0] < crossing[0]:
            raise pwm.MeasurementError(f"{name}: no edge after the trip point")
        # a long delay at the fastest ramp can put the kick's last sample past the ramp's turn,
        # so the sample is brought forward to stay on the ramp
        gap = min(0.5e-6, start + 2 * length - edge[0] - 0.05e-6)
        if gap < 0.1e-6:
            raise pwm.MeasurementError(f"{name}: the edge comes too close to the ramp's turn to read its kick")
        early, before, after = np.interp(edge[0] + np.array([-1.5e-6, -1e-6, gap]), time, difference)
        slope = sign * (before - early) / 0.5e-6
        kick = -sign * (after - before - (1e-6 + gap) / 0.5e-6 * (before - early))
        found.append((slope, edge[0] - crossing[0], kick, sign * float(np.interp(edge[0], time, difference))))
    return found


def edge_fit(found, hysteresis):
    """Regeneration and a kick line against slope for one edge, from its (slope, delay, kick) rows."""
    slopes, delays, kicks = (np.array(column) for column in zip(*found))
    gain, tau, tau_out, fitted = fits.delay_fit(slopes, delays, hysteresis, GAINS)
    kick_slope, kick = np.polyfit(slopes, kicks, 1)
    return SimpleNamespace(slopes=slopes, delays=delays, kicks=kicks, gain=gain, tau=tau, tau_out=tau_out,
                           fitted=fitted, kick=kick, kick_slope=kick_slope)


def characterise(bench, code=None):
    """The model's parameters at the bench's corner, from block simulations and the trim search or a given code."""
    corner = bench.corner

    # blocks that do not depend on the code or the common mode, beside the trim search
    with ThreadPoolExecutor(1) as pool:
        blocks = pool.submit(lambda: (capacitance(corner), noise_density(corner)))
        if code is None:
            code = bench.search()
        cint, (flicker, white, noise_total) = blocks.result()

    # transistor zero input at the held code, whose integrator common mode the blocks run at
    settle = LP_SETTLE if corner.lp else SETTLE
    zero, rising, falling = bench.transient(ZERO_RUN, corner.temp, corner.vdd, code, 0.0,
                                            LP_ZERO_STOP if corner.lp else ZERO_STOP, lp=corner.lp)
    # a stray pulse in a short transistor run adds a whole period to the edge count, so both sides
    # take the median period
    transistor_fc = pwm.median_frequency(rising, falling, settle)
    transistor_mean_fc = pwm.frequency(rising, falling, settle)
    common_mode = spice.value(zero, "integrator_cm")

    with ThreadPoolExecutor(3) as pool:
        switching = pool.submit(dac_switching, corner, code, common_mode, transistor_fc)
        transfer = pool.submit(transconductor, corner, common_mode)
        trips = pool.submit(trip_points, corner, common_mode)
        idac = pool.submit(dac_current, corner, code, common_mode)
        trips, idac = trips.result(), idac.result()
        # the dac's current halves in lp, and the ramps with it
        currents = [current / 2 for current in RAMP_CURRENTS] if corner.lp else RAMP_CURRENTS
        measured = list(pool.map(lambda current: edge_delays(corner, common_mode, current, cint, trips), currents))
        offset, gm, a2, a3, gout = transfer.result()
        csw = switching.result()

    # the fixture's kick holds the switched charge as well, which the model carries on its own term
    edges = [[(slope, delay, kick - csw * level / cint) for slope, delay, kick, level in pair] for pair in measured]
    slopes = np.array([edge[0] for pair in edges for edge in pair])
    delays = np.array([edge[1] for pair in edges for edge in pair])
    kicks = np.array([edge[2] for pair in edges for edge in pair])
    hysteresis = 0.5 * (trips[0] + trips[1])
    # one fit over both edges, printed beside the per-edge fits the model takes
    gain, tau, tau_out, _ = fits.delay_fit(slopes, delays, hysteresis, GAINS)
    rise = edge_fit([pair[0] for pair in edges], hysteresis)
    fall = edge_fit([pair[1] for pair in edges], hysteresis)
    fitted = np.array([value for pair in zip(rise.fitted, fall.fitted) for value in pair])

    parameters = {"gm": gm, "ioffset": offset, "a2": a2, "a3": a3, "gout": gout, "cint": cint, "idac": idac,
                  "vh_rise": trips[0], "vh_fall": trips[1],
                  "tau_rise": rise.tau, "tau_fall": fall.tau, "gain_rise": rise.gain, "gain_fall": fall.gain,
                  "tau_out_rise": rise.tau_out, "tau_out_fall": fall.tau_out,
                  "qkick_rise": rise.kick * cint, "qkick_rise_slope": rise.kick_slope * cint,
                  "qkick_fall": fall.kick * cint, "qkick_fall_slope": fall.kick_slope * cint, "csw": csw}
    return SimpleNamespace(code=code, parameters=parameters, offset=offset, gm=gm, a2=a2, a3=a3, gout=gout, csw=csw,
                           cint=cint, idac=idac, flicker=flicker, white=white, noise_total=noise_total, trips=trips,
                           kicks=kicks, slopes=slopes, delays=delays, fitted=fitted, gain=gain, tau=tau,
                           tau_out=tau_out, rise=rise, fall=fall, common_mode=common_mode,
                           transistor_fc=transistor_fc, transistor_mean_fc=transistor_mean_fc)
