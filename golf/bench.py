"""Command benches of the whole filter: python3 -m golf.bench NAME, run by signoff."""

import re
import sys
from dataclasses import dataclass

import numpy as np

from golf import measure
from golf.model import SETTLE, TONES, WINDOW
from golf.trim import TrimError, Unstable
from golf.testbench import (FBITS, NODES, ROOT, Bench, BenchError, Stimulus, bits, figure, has_core, main, note,
                            print_trim)

# Against a 2 ns step, 5 ns moved IM3 by 0.07 dB at tt and 0.06 dB at ff_hot at the same levels
# and halves the run.
TWO_TONE_STEP = 5e-9

NOISE_SWEEP = "lin 401 0.9meg 3.1meg"

# A resonator common mode this far from vcm in the operating point is held at a rail.
CM_LATCHED = 0.2

# two-tone output levels: share of the target, and corrections allowed after the first run
LEVEL_TOLERANCE = 0.02
LEVEL_CORRECTIONS = 3


def _differential(nodes):
    return nodes["outp"] - nodes["outn"]


def _sample(time, values, at):
    return float(np.interp(at, time, values))


def trim(corner):
    bench = Bench(corner)
    result = bench.trim()
    print_trim(result)

    # final figures from one more sweep at the chosen codes
    final = bench.resonance(result.fcode, result.qcode)
    figure("f0_mhz", final.f0 / 1e6, 5)
    figure("q", final.q, 4)
    figure("gain_db", 20 * np.log10(final.gain), 4)


def _trimmed(corner):
    """Trim codes from a bench of steady supplies, then free the simulator for the next deck."""
    probe = Bench(corner)
    result = probe.trim()
    print_trim(result)
    probe.close()
    return result


def function_trimmed(corner):
    result = _trimmed(corner)
    stimulus = Stimulus(tones=[(1e6, 0.02), (2e6, 0.02), (3e6, 0.02)], ramp=True)
    bench = Bench(corner, stimulus)
    bench.set_codes(result.fcode, result.qcode)

    # 10 us window holds whole periods of all three tones
    settled = stimulus.start + SETTLE
    time, nodes = bench.transient(5e-9, settled + 10e-6)
    rejection = measure.rejection_db(time, _differential(nodes), 2e6, [1e6, 3e6],
                                     settled, settled + 10e-6)
    figure("rejection_db", rejection, 4)


@dataclass(frozen=True)
class Levels:
    inputs: list
    outputs: list
    runs: int


def settle_levels(run, levels, target, tolerance=LEVEL_TOLERANCE, corrections=LEVEL_CORRECTIONS):
    """Input levels whose output tones all lie within tolerance of target.

    run(levels) gives the output amplitude of each tone. After each run, every level is scaled by
    target over the amplitude it gave, and the tones run again, at most corrections times.
    """
    if not (np.isfinite(target) and target > 0):
        raise BenchError(f"target level {target!r} is not a positive number")
    levels = [float(level) for level in levels]
    if not levels or not all(np.isfinite(level) and level > 0 for level in levels):
        raise BenchError(f"input levels {levels} are not all positive numbers")

    for runs in range(1, corrections + 2):
        outputs = [float(amplitude) for amplitude in run(levels)]
        if len(outputs) != len(levels):
            raise BenchError(f"{len(outputs)} output tones for {len(levels)} input tones")
        if not all(np.isfinite(amplitude) and amplitude > 0 for amplitude in outputs):
            raise BenchError(f"output tones {outputs} are not all positive numbers")
        if all(abs(amplitude / target - 1) <= tolerance for amplitude in outputs):
            return Levels(inputs=levels, outputs=outputs, runs=runs)
        levels = [level * target / amplitude for level, amplitude in zip(levels, outputs)]

    found = " and ".join(f"{amplitude * 1e3:.4g}" for amplitude in outputs)
    raise BenchError(f"output tones of {found} mV after {corrections} level corrections, "
                     f"not {target * 1e3:.4g} mV within {tolerance:.0%}")


def first_levels(bench, tones, target):
    """Input levels for target volts a tone at the output, from the AC gain at the bench's codes."""
    frequency, response = bench.response()
    return [target / abs(np.interp(tone, frequency, response)) for tone in tones]


def two_tone(corner, codes, levels, tones=TONES):
    """Two tones of peak differential levels through the filter at codes, measured over the window."""
    stimulus = Stimulus(tones=list(zip(tones, levels)))
    bench = Bench(corner, stimulus)
    bench.set_codes(*codes)
    settled = stimulus.start + SETTLE
    time, nodes = bench.transient(TWO_TONE_STEP, settled + WINDOW, start=settled - 1e-6)
    bench.close()
    return measure.im3(time, _differential(nodes), *tones, settled, settled + WINDOW)


def im3(corner):
    target = 0.05
    probe = Bench(corner)
    result = probe.trim()
    print_trim(result)
    levels = first_levels(probe, TONES, target)
    probe.close()

    records = []

    def run(levels):
        products = two_tone(corner, (result.fcode, result.qcode), levels)
        records.append(products)
        note("two-tone run {}: inputs {:.4g} and {:.4g} mV, outputs {:.4g} and {:.4g} mV".format(
            len(records), levels[0] * 1e3, levels[1] * 1e3, products.a1 * 1e3, products.a2 * 1e3))
        return products.a1, products.a2

    levels = settle_levels(run, levels, target)
    products = records[-1]
    figure("tone1_mv", products.a1 * 1e3, 4)
    figure("tone2_mv", products.a2 * 1e3, 4)
    figure("two_tone_runs", levels.runs)
    figure("im3_dbc", products.im3_dbc, 4)


def output_noise(bench):
    """rms of outp-outn from 1 to 3 MHz by .noise at the bench's codes; the bench must not use KLU."""
    spectrum = bench.session.noise("v(outp,outn)", "vip", NOISE_SWEEP)
    return measure.noise_rms(spectrum.freq, spectrum.output, 1e6, 3e6)


def noise(corner):
    bench = Bench(corner, klu=False)
    print_trim(bench.trim())
    figure("vn_uv", output_noise(bench) * 1e6, 4)


# Signal-path devices: both gyrator OTAs and the input OTA, the cross-coupled pairs, the followers
OTAS = ("xdut.xcore.xota1", "xdut.xcore.xota2", "xdut.xin")
OTA_DEVICES = ("xa0", "xb0", "xa1", "xb1", "xw1", "xa2", "xb2", "xw2", "xt", "xlp", "xln")
SIGNAL_PATH = [f"{ota}.{device}" for ota in OTAS for device in OTA_DEVICES]
SIGNAL_PATH += [f"xdut.xcore.{negr}.{device}" for negr in ("xnr1", "xnr2") for device in ("xna", "xnb")]
SIGNAL_PATH += ["xdut.xbuf.xfp", "xdut.xbuf.xfn"]

# fcode bit of each switched pair segment and its source switch
SEGMENT_BITS = {"1": 4, "2": 5}
SWITCH = re.compile(r"\.xw[12]$")


@dataclass(frozen=True)
class Device:
    """A signal-path device: its instance path, fet kind, pair segment and whether it is a source switch."""
    instance: str
    kind: str
    segment: str = ""
    switch: bool = False

    @property
    def model(self):
        return f"@m.{self.instance}.msky130_fd_pr__{self.kind}_01v8"


def named_device(instance):
    """A device of a hierarchical netlist, classed by its instance name."""
    segment = re.search(r"\.x[abw]([12])$", instance)
    return Device(instance, "pfet" if re.search(r"\.xl[pn]$", instance) else "nfet",
                  segment.group(1) if segment else "", bool(SWITCH.search(instance)))


NODE_NETS = {"n1p", "n1n", "n2p", "n2n"}
GATE_LINES = {"gl1", "gl2"}


def extracted_devices(text):
    """Signal-path devices of a flat, extracted golf_core, classed by the nets on their terminals.

    Dummies (drain on source) are left out. Pair and cross-coupled devices
    are nfets with gate and one end on the resonator nodes (a segment by its common source _s1 or _s2), loads are
    pfets on a gate line with one end on a node, tails are nfets on _ntail
    ending on _st, and source switches are nfets on _f4 or _f5 between
    _st and a segment's source.
    """
    devices = []
    for line in _core_block(text).group(0).split("\n"):
        nets = [net.lower() for net in _device_nets(line)] if line[:1] in "xX" else []
        if len(nets) != 4:
            continue
        kind = "pfet" if "pfet" in line.lower() else "nfet"
        drain, gate, source, _ = nets
        ends = {drain, source}
        if drain == source:
            continue
        instance = "xdut.xcore." + line.split()[0].lower()
        sources = sorted(ends - NODE_NETS)
        segment = next((name[-1] for name in sources if name.endswith(("_s1", "_s2"))), "")
        if kind == "nfet" and gate in NODE_NETS and ends & NODE_NETS:
            devices.append(Device(instance, kind, segment))
        elif kind == "pfet" and gate in GATE_LINES and ends & NODE_NETS:
            devices.append(Device(instance, kind))
        elif kind == "nfet" and gate.endswith("_ntail") and any(end.endswith("_st") for end in ends):
            devices.append(Device(instance, kind))
        elif kind == "nfet" and gate.endswith(("_f4", "_f5")) and segment:
            devices.append(Device(instance, kind, segment, True))
    if not devices:
        raise BenchError("no signal-path device found in the extracted golf_core")
    return devices


def signal_path(netlist):
    """Every signal-path device of the bench: by name, or by terminals in an extracted core."""
    if not has_core(netlist):
        return [named_device(instance) for instance in SIGNAL_PATH]
    outside = [named_device(instance) for instance in SIGNAL_PATH if not instance.startswith("xdut.xcore.")]
    return extracted_devices(netlist) + outside


def switched_off(device, fcode):
    """Whether the code leaves this pair segment or source switch without current."""
    return bool(device.segment) and not bits(fcode, FBITS)[SEGMENT_BITS[device.segment]]


def largest_offset(pairs, reference):
    """The common mode of (positive, negative) voltage pairs furthest from reference, signed."""
    offsets = [(float(positive) + float(negative)) / 2 - float(reference) for positive, negative in pairs]
    if not offsets or not all(np.isfinite(offset) for offset in offsets):
        raise BenchError(f"common modes {offsets} are not all numbers")
    return max(offsets, key=abs)


def _operating_offset(bench):
    """Resonator common mode furthest from vcm in the operating point at codes 0."""
    bench.set_codes(0, 0)
    bench.session.run("op")

    def voltage(node):
        return np.real(bench.session.vector(f"v({node})"))[0]

    return largest_offset([(voltage(p), voltage(n)) for p, n in NODES], voltage("vcm"))


def startup(corner):
    # A common mode held at a rail leaves no resonance to trim; the ramp then runs at codes 0 to show it.
    probe = Bench(corner)
    try:
        result = probe.trim()
        fcode, qcode = result.fcode, result.qcode
    except TrimError as error:
        offset = _operating_offset(probe)
        if abs(offset) < CM_LATCHED:
            raise
        fcode, qcode = 0, 0
        note(f"trim failed with a common mode {offset * 1e3:+.0f} mV from vcm at the operating point; "
             f"start-up judged at fcode 0, qcode 0 ({error})")
    else:
        print_trim(result)
    finally:
        probe.close()

    stimulus = Stimulus(kick=0.02, ramp=True)
    bench = Bench(corner, stimulus)
    bench.set_codes(fcode, qcode)
    settled = stimulus.start + SETTLE

    nodes = ("outp", "outn", "vcm") + sum(NODES, ())
    devices = signal_path(corner.netlist.read_text())
    for device in devices:
        bench.session.command(f"save {device.model}[vds] {device.model}[vdsat]")
    time, values = bench.transient(10e-9, settled + 5e-6, nodes=nodes)
    current = -np.real(bench.session.vector("i(vdd)"))

    # zero-input output from 20 us after the ramp
    differential = values["outp"] - values["outn"]
    figure("vout_mv", measure.peak_abs(time, differential, settled) * 1e3, 4)

    # both resonator common modes against vcm, 20 us after the ramp
    reference = _sample(time, values["vcm"], settled)
    errors = [_sample(time, (values[p] + values[n]) / 2, settled) - reference for p, n in NODES]
    note("common mode against vcm: node 1 {:+.1f} mV, node 2 {:+.1f} mV".format(*(e * 1e3 for e in errors)))
    figure("cm_error_mv", max(abs(error) for error in errors) * 1e3, 4)
    figure("vcm_v", reference, 4)

    # supply current, 10 uA reference included, averaged over the last 5 us
    late = time >= settled
    figure("idd_ua", float(np.mean(current[late])) * 1e6, 4)

    # least saturation margin among the conducting signal-path devices
    margins = []
    drops = []
    off = []
    for device in devices:
        vds = np.real(bench.session.vector(f"{device.model}[vds]"))
        vdsat = np.real(bench.session.vector(f"{device.model}[vdsat]"))
        if len(vds) != len(time) or len(vdsat) != len(time):
            raise BenchError(f"no saved operating point of {device.instance} in the transient")
        if switched_off(device, fcode):
            off.append(device.instance)
        elif device.switch:
            drops.append((_sample(time, np.abs(vds), settled), device.instance))
        else:
            margins.append((_sample(time, np.abs(vds) - np.abs(vdsat), settled), device.instance))
    if off:
        note(f"off at fcode {fcode}, not judged: " + ", ".join(off))

    # A source switch works in triode by design, so its drop is printed instead of a margin.
    if drops:
        drop, device = max(drops)
        note(f"largest source switch drop: {drop * 1e3:.1f} mV, {device}")
    margin, device = min(margins)
    note(f"least saturation margin: {margin * 1e3:.1f} mV, {device}")
    figure("sat_margin_mv", margin * 1e3, 4)


# each CMFB with the gate line it drives and the prefix of its nets in a flat, extracted golf_core
CMFBS = (("XCM1", "gl1", "xcm1_"), ("XCM2", "gl2", "xcm2_"))


def _core_block(text):
    match = re.search(r"^\.subckt\s+golf_core\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if match is None:
        raise BenchError("no golf_core subcircuit in the netlist")
    return match


def _device_nets(line):
    """Nets of a flat device line: the tokens between its name and its model."""
    tokens = line.split()
    for index, token in enumerate(tokens[1:], start=1):
        if token.lower().startswith("sky130_"):
            return tokens[1:index]
    return []


def break_loops(text):
    """text with both CMFB outputs cut from their gate lines by Tian probes inside golf_core.

    A hierarchical golf_core has the CMFB instances, whose gate-line pin is
    moved. A flat, extracted one has devices whose nets carry the CMFB's
    prefix (its gate-line diode, cascode and output mirror): their
    gate-line terminals move, and the loads and negative-conductance legs
    stay on the gate line.
    """
    match = _core_block(text)
    core = match.group(0)
    for instance, gate_line, prefix in CMFBS:
        pattern = re.compile(rf"^({instance} .*?) {gate_line} ", re.MULTILINE | re.IGNORECASE)
        core, count = pattern.subn(rf"\1 {gate_line}_cmfb ", core)
        if count == 0:
            lines = core.split("\n")
            for index, line in enumerate(lines):
                nets = [net.lower() for net in _device_nets(line)] if line[:1] in "xXmM" else []
                if gate_line in nets and any(net.startswith(prefix) for net in nets):
                    tokens = line.split()
                    lines[index] = " ".join(f"{gate_line}_cmfb" if position <= len(nets) and token.lower() == gate_line
                                            else token for position, token in enumerate(tokens))
                    count += 1
            core = "\n".join(lines)
        if count == 0:
            raise BenchError(f"can't find the output of {instance} on {gate_line} in golf_core")
        probes = (f"Vprobe_{gate_line} {gate_line} {gate_line}_cmfb dc 0 ac 0\n"
                  f"Iprobe_{gate_line} 0 {gate_line} dc 0 ac 0\n")
        core = re.sub(r"^(\.ends\b)", lambda end: probes + end.group(1), core, count=1,
                      flags=re.MULTILINE | re.IGNORECASE)
    return text[:match.start()] + core + text[match.end():]


def stability(corner):
    netlist = corner.netlist.read_text()
    if not has_core(netlist):
        netlist += "\n" + (ROOT / "cells/golf_core.spice").read_text()
    bench = Bench(corner, netlist=break_loops(netlist))
    result = bench.trim()
    print_trim(result)

    top_f = 2 ** 6 - 1
    top_q = 2 ** 5 - 1
    codes = [(result.fcode, result.qcode), (0, 0), (0, top_q), (top_f, 0), (top_f, top_q)]
    session = bench.session
    worst = None
    for fcode, qcode in codes:
        bench.set_codes(fcode, qcode)
        # gl1 is a port of golf_core, so its net takes the top-level name
        for gate_line, node in (("gl1", "xdut.gl1"), ("gl2", "xdut.xcore.gl2")):
            voltage = f"v.xdut.xcore.vprobe_{gate_line}"
            current = f"i.xdut.xcore.iprobe_{gate_line}"
            runs = []
            for inject_voltage in (1.0, 0.0):
                session.alter(voltage, inject_voltage, "acmag")
                session.alter(current, 1.0 - inject_voltage, "acmag")
                bench.session.run("ac dec 40 1k 1g")
                runs.append((session.vector(f"v({node})"), session.vector(f"i({voltage})")))
            session.alter(voltage, 0.0, "acmag")
            session.alter(current, 0.0, "acmag")
            frequency = np.real(session.vector("frequency"))
            gain = measure.tian_loop_gain(runs[0][0], runs[0][1], runs[1][0], runs[1][1])
            margin = measure.phase_margin(frequency, gain)
            note(f"CMFB loop at {gate_line}, fcode {fcode}, qcode {qcode}: {margin:.1f} deg")
            if worst is None or margin < worst:
                worst = margin
    figure("pm_deg", worst, 4)


def yield_(corner):
    if not corner.seed:
        raise BenchError("the yield bench runs on mismatch samples only")
    stimulus = Stimulus(kick=0.02)
    bench = Bench(corner, stimulus)
    session = bench.session

    # trim on the nominal sample
    session.command("alterparam mc_mm_switch=0")
    session.command("reset")
    result = bench.trim()
    print_trim(result)
    nominal = bench.resonance(result.fcode, result.qcode)

    # the sample at those codes; a latched or peakless sample fails the row, it is no bench error
    session.command("alterparam mc_mm_switch=1")
    session.command("reset")
    figure("q_nominal", nominal.q, 4)
    try:
        sample = bench.resonance(result.fcode, result.qcode)
    except (Unstable, measure.MeasureError) as error:
        note(f"sample fails: {error}")
        figure("pass", 0.0)
        return
    figure("q_sample", sample.q, 4)
    figure("f0_sample_mhz", sample.f0 / 1e6, 5)
    if sample.q == nominal.q and sample.f0 == nominal.f0:
        raise BenchError("the sample equals the nominal circuit; mismatch is not applied")

    # kicked decay, judged about its mean
    start = stimulus.start + 10e-6
    time, values = bench.transient(10e-9, start + 15e-6)
    differential = values["outp"] - values["outn"]
    ringing = measure.ringing(time, differential, start)
    figure("ringing_mv", ringing.peak * 1e3, 4)
    figure("growth", ringing.growth, 4)
    figure("offset_mv", float(np.mean(differential[time >= start])) * 1e3, 4)
    stable = ringing.growth < 1 and ringing.peak < 1e-3
    passed = 7 <= sample.q <= 14 and stable
    figure("pass", 1.0 if passed else 0.0)


def adc_switch(corner):
    bench = Bench(corner)
    result = bench.trim()
    print_trim(result)

    # f0 with the ADC's sampling capacitors on node 1, then with its sampling switches open
    closed = bench.resonance(result.fcode, result.qcode)
    for capacitor in ("clp", "cln"):
        bench.session.alter(capacitor, 1e-18, "capacitance")
    opened = bench.resonance(result.fcode, result.qcode)
    figure("f0_closed_mhz", closed.f0 / 1e6, 5)
    figure("f0_open_mhz", opened.f0 / 1e6, 5)
    figure("f0_shift_pct", abs(opened.f0 / closed.f0 - 1) * 100, 4)


BENCHES = {"trim": trim, "function_trimmed": function_trimmed, "im3": im3, "noise": noise,
           "startup": startup, "stability": stability, "yield": yield_, "adc_switch": adc_switch}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: python3 -m golf.bench " + "|".join(BENCHES))
    main(BENCHES[sys.argv[1]])
