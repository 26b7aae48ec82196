"""Command benches of the whole filter: python3 -m golf.bench NAME, run by signoff."""

import re
import sys
from dataclasses import dataclass

import numpy as np

from golf import codes, measure, model, model_bench
from golf.model import SETTLE, TONES
from golf.trim import TrimError, Unstable
from golf.testbench import (FBITS, FINE_BITS, LEVEL_TOPS, NODES, NOISE_SWEEP, QBITS, ROOT, Bench, BenchError,
                            Stimulus, bits, figure, has_core, instance_nets, main, note, print_trim, subcircuits)

# Against a 2 ns step, 5 ns moved IM3 by 0.07 dB at tt and 0.06 dB at ff_hot at the same levels
# and halves the run.
TWO_TONE_STEP = 5e-9

# two-tone output level a tone, its share, and corrections allowed after the first run
TWO_TONE_TARGET = 0.05
LEVEL_TOLERANCE = 0.02
LEVEL_CORRECTIONS = 3

# IM3 record: tones fitted over one period of their spacing in three windows, each later by 5 us;
# the last gives the figures. Over 12 windows from 6 to 70 us after the tones start, every corner
# agreed within 0.05 dB from 12.5 us on.
IM3_SETTLE = 12.5e-6
IM3_WINDOW = 25e-6
IM3_OFFSETS = (0.0, 5e-6, 10e-6)
WINDOWS_AGREE_DB = 0.1

# levelling run: the same settling on a coarser step, one window
LEVEL_STEP = 10e-9


def _differential(nodes):
    return nodes["outp"] - nodes["outn"]


def _sample(time, values, at):
    return float(np.interp(at, time, values))


def _level_ends(bench, qcode):
    """f0 of each coarse level's fine code 0 and its top at qcode; None where a level can't be measured."""
    ends = []
    for level in range(2 ** (FBITS - FINE_BITS)):
        try:
            ends.append(tuple(bench.resonance(level << FINE_BITS | fine, qcode).f0
                              for fine in (0, LEVEL_TOPS[level])))
        except (Unstable, measure.MeasureError) as error:
            note(f"level {level} has no ends at qcode {qcode}: {error}")
            ends.append(None)
    return tuple(ends)


def trim(corner):
    bench = Bench(corner)
    table = codes.line_for(corner)

    # the locked rows, at the table's codes; a response that can't be read there (a stale table)
    # leaves those rows without figures, so they fail, and the search still runs and prints its line
    if table.trimmable:
        codes.print_codes(table)
        try:
            final = bench.resonance(table.fcode, table.qcode)
            native = bench.resonance(table.fcode, 0)
        except (Unstable, measure.MeasureError) as error:
            note(f"no resonance to read at the table's codes: {error}")
        else:
            figure("f0_mhz", final.f0 / 1e6, 5)
            figure("q", final.q, 4)
            figure("gain_db", 20 * np.log10(final.gain), 4)
            figure("native_q", native.q, 4)
    else:
        note(f"the table says untrimmable at {corner.name}, {corner.vdd:g} V: {table.untrimmable}")

    # our own search, and its distance from the table
    try:
        result = bench.search()
    except TrimError as error:
        note(f"search: untrimmable, {error}")
        searched = codes.Line(corner.name, corner.vdd, untrimmable=str(error), ends=_level_ends(bench, 0))
    else:
        print_trim(result, "search_")
        searched = codes.Line(corner.name, corner.vdd, result.fcode, result.qcode,
                              ends=_level_ends(bench, result.qcode))
    codes.print_line(searched)
    distance = codes.distance(searched, table)
    figure("table_levels_apart", distance.levels)
    figure("table_fine_apart", distance.fine)
    figure("table_qcode_apart", distance.qcode)
    figure("table_ends_error_pct", distance.ends_pct, 3)


def function_trimmed(corner):
    fcode, qcode = codes.codes_for(corner)
    stimulus = Stimulus(tones=[(1e6, 0.02), (2e6, 0.02), (3e6, 0.02)], ramp=True)
    bench = Bench(corner, stimulus)
    bench.set_codes(fcode, qcode)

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


def _two_tone_record(corner, codes, levels, step, stop, start, tones=TONES):
    stimulus = Stimulus(tones=list(zip(tones, levels)))
    bench = Bench(corner, stimulus)
    bench.set_codes(*codes)
    time, nodes = bench.transient(step, stimulus.start + stop, start=stimulus.start + start)
    bench.close()
    return time - stimulus.start, _differential(nodes)


def levelled(corner, codes, levels, target=TWO_TONE_TARGET, tones=TONES):
    """Input levels scaled from one short, coarse two-tone run so that each output tone nears target.

    The tones' amplitudes come from a fit over the first window of the IM3 record.
    """
    stop = IM3_SETTLE + IM3_WINDOW
    time, differential = _two_tone_record(corner, codes, levels, LEVEL_STEP, stop, IM3_SETTLE - 1e-6, tones)
    products = measure.im3_fit(time, differential, *tones, IM3_SETTLE, stop)
    amplitudes = (products.a1, products.a2)
    note("levelling run: inputs {:.4g} and {:.4g} mV, outputs {:.4g} and {:.4g} mV".format(
        levels[0] * 1e3, levels[1] * 1e3, amplitudes[0] * 1e3, amplitudes[1] * 1e3))
    if not all(np.isfinite(amplitude) and amplitude > 0 for amplitude in amplitudes):
        raise BenchError(f"levelling run gave output tones {amplitudes}")
    return [level * target / amplitude for level, amplitude in zip(levels, amplitudes)]


def two_tone(corner, codes, levels, tones=TONES):
    """Two tones of peak differential levels through the filter at codes: the last window's products
    and those of every window of the record (IM3_OFFSETS). Windows that disagree by more than
    WINDOWS_AGREE_DB show a record that has not settled, and fail."""
    stop = IM3_SETTLE + IM3_OFFSETS[-1] + IM3_WINDOW
    time, differential = _two_tone_record(corner, codes, levels, TWO_TONE_STEP, stop, IM3_SETTLE - 1e-6, tones)
    windows = [measure.im3_fit(time, differential, *tones, IM3_SETTLE + offset, IM3_SETTLE + offset + IM3_WINDOW)
               for offset in IM3_OFFSETS]
    spread = windows_spread(windows)
    if spread > WINDOWS_AGREE_DB:
        found = ", ".join(f"{window.im3_dbc:.2f}" for window in windows)
        raise BenchError(f"IM3 of {found} dBc in windows {IM3_OFFSETS[1] * 1e6:g} us apart: the record has "
                         f"not settled")
    return windows[-1], windows


def windows_spread(windows):
    """Largest difference of IM3 between windows, in dB."""
    values = [window.im3_dbc for window in windows]
    if len(values) < 2 or not all(np.isfinite(value) for value in values):
        raise BenchError(f"IM3 of the windows {values} are not two or more numbers")
    return max(values) - min(values)


def settled_two_tone(corner, codes, levels, target=TWO_TONE_TARGET):
    """Two tones at codes from the given input levels, corrected until each output tone lies within
    LEVEL_TOLERANCE of target (settle_levels); returns the levels and the last run's products and
    windows."""
    records = []

    def run(levels):
        products, windows = two_tone(corner, codes, levels)
        records.append((products, windows))
        note("two-tone run {}: inputs {:.4g} and {:.4g} mV, outputs {:.4g} and {:.4g} mV".format(
            len(records), levels[0] * 1e3, levels[1] * 1e3, products.a1 * 1e3, products.a2 * 1e3))
        return products.a1, products.a2

    levels = settle_levels(run, levels, target)
    return levels, *records[-1]


def im3(corner):
    fcode, qcode = codes.codes_for(corner)
    probe = Bench(corner)
    probe.set_codes(fcode, qcode)
    first = first_levels(probe, TONES, TWO_TONE_TARGET)
    probe.close()

    # transistors: a levelling run, then the two-tone record at levels within the rule's 2%
    levels, products, windows = settled_two_tone(corner, (fcode, qcode), levelled(corner, (fcode, qcode), first))
    figure("tone1_mv", products.a1 * 1e3, 4)
    figure("tone2_mv", products.a2 * 1e3, 4)
    figure("two_tone_runs", levels.runs)
    for index, window in enumerate(windows, start=1):
        figure(f"im3_window{index}_dbc", window.im3_dbc, 4)
    figure("window_spread_db", windows_spread(windows), 3)
    figure("im3_dbc", products.im3_dbc, 4)

    # the model on the same tones
    predicted, resonator, orders = model_bench.model_im3(corner, (fcode, qcode), levels.inputs)
    figure("model_im3_dbc", predicted, 4)
    figure("model_error_db", abs(predicted - products.im3_dbc), 3)

    # the model alone at 50 mV a tone, for the datasheet's curve
    runs = []

    def model_run(trial):
        runs.append(resonator.im3(trial))
        return runs[-1].a1, runs[-1].a2

    settle_levels(model_run, levels.inputs, TWO_TONE_TARGET, tolerance=0.002, corrections=8)
    figure("model_im3_50mv_dbc", runs[-1].im3_dbc, 4)
    model.save(corner.folder / "model.json", resonator, corner=corner.name, fcode=fcode, qcode=qcode,
               levels=list(levels.inputs), orders=orders, transistor_tones=[products.a1, products.a2],
               transistor_im3_dbc=products.im3_dbc, im3_dbc=predicted)


def output_noise(bench):
    """rms of outp-outn from 1 to 3 MHz by .noise at the bench's codes; the bench must not use KLU."""
    spectrum = bench.session.noise("v(outp,outn)", "vip", NOISE_SWEEP)
    return measure.noise_rms(spectrum.freq, spectrum.output, 1e6, 3e6)


def noise(corner):
    fcode, qcode = codes.codes_for(corner)
    bench = Bench(corner, klu=False)
    bench.set_codes(fcode, qcode)
    figure("vn_uv", output_noise(bench) * 1e6, 4)
    bench.close()

    # the model's estimate from the blocks' densities, beside the transistors' figure
    figure("model_vn_uv", model_bench.noise_estimate(corner, (fcode, qcode)) * 1e6, 4)


# Signal-path devices: both gyrator OTAs and the input OTA, the cross-coupled pairs, the followers
OTAS = ("xdut.xcore.xota1", "xdut.xcore.xota2", "xdut.xin")
OTA_DEVICES = ("xa0", "xb0", "xa1", "xb1", "xw1", "xa2", "xb2", "xw2", "xa3", "xb3", "xw3", "xt", "xlp", "xln")
# The input OTA's pair devices are two in series; the lower ones (XA0s to XB3s) work in triode under
# the upper ones by design and are left out.
SIGNAL_PATH = [f"{ota}.{device}" for ota in OTAS for device in OTA_DEVICES]
SIGNAL_PATH += [f"xdut.xcore.{negr}.{device}" for negr in ("xnr1", "xnr2") for device in ("xna", "xnb")]
SIGNAL_PATH += ["xdut.xbuf.xfp", "xdut.xbuf.xfn"]

# Pair segment k (1 to 3) conducts on coarse levels k and above, through a source switch gated by the
# level decode's net: t1 (fcode6 or fcode7), f7 (fcode7's buffer), t3 (fcode6 and fcode7)
SEGMENT_GATES = {"1": "t1", "2": "f7", "3": "t3"}
SWITCH = re.compile(r"\.xw[123]$")


def segment_on(segment, fcode):
    """Whether pair segment 1, 2 or 3 conducts at fcode."""
    return fcode >> FINE_BITS >= int(segment)

# the schematic that an extracted golf_core is checked against
SCHEMATIC = ("cells/golf_core.spice", "cells/golf_ota.spice")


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
    segment = re.search(r"\.x[abw]([123])s?$", instance)
    return Device(instance, "pfet" if re.search(r"\.xl[pn]$", instance) else "nfet",
                  segment.group(1) if segment else "", bool(SWITCH.search(instance)))


NODE_NETS = {"n1p", "n1n", "n2p", "n2n"}
GATE_LINES = {"gl1", "gl2"}


@dataclass(frozen=True)
class Tail:
    """A gyrator OTA's tail in a flat golf_core: the nets its gate may take, its two ends, its fingers."""
    ota: str
    gates: frozenset
    ends: frozenset
    fingers: int


def ota_tails(cells):
    """The tail XT of each golf_ota in golf_core, from the schematic's cells (as subcircuits() reads them).

    Magic names the tail's gate net by the golf_core net on the OTA's tail pin (ntail1) or, where
    golf_core has no label on it, by the instance and the pin (xota1_ntail); either is taken.
    """
    for cell in ("golf_core", "golf_ota"):
        if cell not in cells:
            raise BenchError(f"the schematic holds no {cell}")
    ports, body = cells["golf_ota"]
    tail = next((words for words in body if words[0] == "xt"), None)
    if tail is None:
        raise BenchError("golf_ota has no tail XT")
    nets, _ = instance_nets(tail)
    if len(nets) != 4 or nets[1] not in ports:
        raise BenchError(f"golf_ota's tail XT is not a fet with its gate on a pin: {' '.join(tail)}")
    drain, gate, source, _ = nets
    parameters = dict(word.split("=", 1) for word in tail if "=" in word)
    try:
        fingers = int(parameters.get("nf", "1")) * int(parameters.get("m", "1"))
    except ValueError:
        raise BenchError(f"golf_ota's tail XT has no whole number of fingers: {' '.join(tail)}") from None

    tails = []
    for words in cells["golf_core"][1]:
        nets, cell = instance_nets(words)
        if cell != "golf_ota":
            continue
        if len(nets) != len(ports):
            raise BenchError(f"{words[0]}: {len(nets)} nets on golf_ota, which has {len(ports)} pins")
        local = dict(zip(ports, nets))
        prefix = words[0] + "_"

        def outer(net):
            return local.get(net, prefix + net)

        tails.append(Tail(words[0], frozenset({outer(gate), prefix + gate}),
                          frozenset({outer(drain), outer(source)}), fingers))
    if not tails:
        raise BenchError("golf_core holds no golf_ota")
    return tails


def _schematic():
    return "\n".join((ROOT / path).read_text() for path in SCHEMATIC)


def extracted_devices(text, schematic=None, segment_gates=SEGMENT_GATES):
    """Signal-path devices of a flat, extracted golf_core, classed by the nets on their terminals.

    Dummies (drain on source) are left out. Pair and cross-coupled devices are nfets with gate and
    one end on the resonator nodes (a segment by its common source _s1, _s2 or _s3), loads are pfets
    on a gate line with one end on a node, tails are nfets on an OTA's tail pin between its st and vss
    (ota_tails), and source switches are nfets between _st and a segment's source, gated by the level
    decode's net of that segment (segment_gates: _t1, _f7, _t3). Each OTA must hold as many tail
    fingers as golf_ota's XT in schematic (cells/ by default), and each switch its segment's gate.
    """
    tails = ota_tails(subcircuits(_schematic() if schematic is None else schematic))
    found = {tail.ota: 0 for tail in tails}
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
        segment = next((name[-1] for name in sources if name.endswith(tuple(f"_s{k}" for k in segment_gates))), "")
        tail = next((tail for tail in tails if gate in tail.gates and ends == tail.ends), None)
        if kind == "nfet" and tail is not None:
            found[tail.ota] += 1
            devices.append(Device(instance, kind))
        elif kind == "nfet" and gate in NODE_NETS and ends & NODE_NETS:
            devices.append(Device(instance, kind, segment))
        elif kind == "pfet" and gate in GATE_LINES and ends & NODE_NETS:
            devices.append(Device(instance, kind))
        elif kind == "nfet" and segment and any(end.endswith("_st") for end in ends):
            if not gate.endswith(f"_{segment_gates[segment]}"):
                raise BenchError(f"source switch {line.split()[0]} of segment {segment} has its gate on {gate}, "
                                 f"not on the level decode's {segment_gates[segment]}: the netlist's code bits "
                                 "are not the bench's")
            devices.append(Device(instance, kind, segment, True))
    if not devices:
        raise BenchError("no signal-path device found in the extracted golf_core")
    expected = sum(tail.fingers for tail in tails)
    if any(found[tail.ota] != tail.fingers for tail in tails):
        counts = ", ".join(f"{count} on {ota}" for ota, count in found.items())
        raise BenchError(f"{sum(found.values())} tail fingers in the extracted golf_core ({counts}), "
                         f"not {expected}: {tails[0].fingers} a golf_ota as its XT")
    return devices


def _hierarchical_core(netlist):
    """Whether the netlist's golf_core holds the OTAs as instances (a schematic), not flat devices."""
    _, instances = subcircuits(_core_block(netlist).group(0))["golf_core"]
    return any(instance_nets(words)[1] == "golf_ota" for words in instances)


def signal_path(netlist):
    """Every signal-path device of the bench: by name, or by terminals in an extracted core."""
    if not has_core(netlist) or _hierarchical_core(netlist):
        return [named_device(instance) for instance in SIGNAL_PATH]
    outside = [named_device(instance) for instance in SIGNAL_PATH if not instance.startswith("xdut.xcore.")]
    return extracted_devices(netlist) + outside


def switched_off(device, fcode):
    """Whether the code leaves this pair segment or source switch without current."""
    return bool(device.segment) and not segment_on(device.segment, fcode)


def largest_offset(pairs, reference):
    """The common mode of (positive, negative) voltage pairs furthest from reference, signed."""
    offsets = [(float(positive) + float(negative)) / 2 - float(reference) for positive, negative in pairs]
    if not offsets or not all(np.isfinite(offset) for offset in offsets):
        raise BenchError(f"common modes {offsets} are not all numbers")
    return max(offsets, key=abs)


def _checked(pairs, what):
    pairs = list(pairs)
    values = [value for value, _ in pairs]
    if not pairs or not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise BenchError(f"{what} {values} are not all numbers")
    return [(float(value), name) for value, name in pairs]


def least(pairs, what):
    """The (value, name) pair of least value; what names the values in the error."""
    return min(_checked(pairs, what), key=lambda pair: pair[0])


def furthest(pairs, what):
    """The (value, name) pair furthest from zero, its sign kept; what names the values in the error."""
    return max(_checked(pairs, what), key=lambda pair: abs(pair[0]))


@dataclass(frozen=True)
class Bias:
    """vcm, the output common mode and the supply current, 10 uA reference included."""
    vcm: float
    output_cm: float
    idd: float


def _steady_bias(bench, fcode, qcode):
    """The bias in the operating point of steady supplies at the codes."""
    bench.set_codes(fcode, qcode)
    bench.session.run("op")

    def value(name):
        return float(np.real(bench.session.vector(name))[0])

    return Bias(value("v(vcm)"), (value("v(outp)") + value("v(outn)")) / 2, -value("i(vdd)"))


def bias_errors(started, steady):
    """vcm and output common mode errors (V) and the supply current's error (%) of a start-up
    against the steady supply's operating point."""
    if not all(np.isfinite(value) for value in (*vars(started).values(), *vars(steady).values())):
        raise BenchError(f"bias figures {started} and {steady} are not all numbers")
    if steady.idd <= 0:
        raise BenchError(f"supply current {steady.idd * 1e6:.4g} uA in the steady operating point")
    voltages = [(started.vcm - steady.vcm, "vcm"), (started.output_cm - steady.output_cm, "output common mode")]
    return voltages, (started.idd / steady.idd - 1) * 100


def startup(corner):
    startup_at(corner, *codes.codes_for(corner))


def startup_at(corner, fcode, qcode):
    probe = Bench(corner)
    steady = _steady_bias(probe, fcode, qcode)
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
    pairs = [(_sample(time, values[p], settled), _sample(time, values[n], settled)) for p, n in NODES]
    note("common mode against vcm: node 1 {:+.1f} mV, node 2 {:+.1f} mV".format(
        *(((p + n) / 2 - reference) * 1e3 for p, n in pairs)))
    figure("cm_error_mv", abs(largest_offset(pairs, reference)) * 1e3, 4)
    figure("vcm_v", reference, 4)

    # supply current, 10 uA reference included, averaged over the last 5 us
    late = time >= settled
    figure("idd_ua", float(np.mean(current[late])) * 1e6, 4)

    # The same over the last 5 us against the steady supply's operating point: a dead bias with
    # the nodes near vcm passes the common-mode row, not these.
    started = Bias(float(np.mean(values["vcm"][late])),
                   float(np.mean((values["outp"] + values["outn"])[late])) / 2,
                   float(np.mean(current[late])))
    voltages, idd_error = bias_errors(started, steady)
    note("against the steady supply's operating point: vcm {:+.2f} mV ({:.4f} V), output common mode "
         "{:+.2f} mV ({:.4f} V), supply {:+.2f}% ({:.1f} uA)".format(
             voltages[0][0] * 1e3, steady.vcm, voltages[1][0] * 1e3, steady.output_cm, idd_error,
             steady.idd * 1e6))
    figure("vcm_error_mv", furthest(voltages, "bias errors")[0] * 1e3, 4)
    figure("idd_error_pct", idd_error, 4)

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
    note(f"{len(margins)} devices judged for saturation, {len(drops)} source switches")

    # A source switch works in triode by design, so its drop is printed instead of a margin.
    if drops:
        drop, device = furthest(drops, "source switch drops")
        note(f"largest source switch drop: {drop * 1e3:.1f} mV, {device}")
    # the signal path's pfets are the loads
    loads = [(value, name) for value, name in margins if name in {d.instance for d in devices if d.kind == "pfet"}]
    if loads:
        load, device = least(loads, "load margins")
        note(f"least load margin: {load * 1e3:.1f} mV, {device}")
        figure("load_margin_mv", load * 1e3, 4)
    margin, device = least(margins, "saturation margins")
    note(f"least saturation margin: {margin * 1e3:.1f} mV, {device}")
    figure("sat_margin_mv", margin * 1e3, 4)
    bench.close()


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
    gate-line terminals move, and the loads stay on the gate line.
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
    line = codes.line_for(corner)
    working = [level for level, ends in enumerate(line.ends) if ends is not None]
    stability_at(corner, codes.codes_for(corner), working)


def stability_at(corner, trimmed, working=None):
    """Least CMFB phase margin at the trimmed codes and the code extremes: the bottom of the lowest
    working level and the top of the highest, at qcode 0 and full scale. A level works where its ends
    can be read at the corner (the table's ends, or the search's levels not skipped); on the others
    the resonator has no peak, the loads sit in triode and the CMFB has no loop to judge."""
    working = list(range(len(LEVEL_TOPS))) if working is None else sorted(working)
    if not working:
        raise BenchError("no working level to judge the CMFB at")
    left_out = [level for level in range(len(LEVEL_TOPS)) if level not in working]
    if left_out:
        note("levels with no ends here, their extremes not judged: " + ", ".join(map(str, left_out)))
    netlist = corner.netlist.read_text()
    if not has_core(netlist):
        netlist += "\n" + (ROOT / "cells/golf_core.spice").read_text()
    bench = Bench(corner, netlist=break_loops(netlist))

    # the lowest working level's bottom and the highest one's top
    bottom_f = working[0] << FINE_BITS
    top_f = working[-1] << FINE_BITS | LEVEL_TOPS[working[-1]]
    top_q = 2 ** QBITS - 1
    session = bench.session
    margins = []
    for fcode, qcode in (trimmed, (bottom_f, 0), (bottom_f, top_q), (top_f, 0), (top_f, top_q)):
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
            loop = f"CMFB loop at {gate_line}, fcode {fcode}, qcode {qcode}"
            note(f"{loop}: {margin:.1f} deg")
            margins.append((margin, loop))
    worst, loop = least(margins, "phase margins")
    note(f"least phase margin: {worst:.1f} deg, {loop}")
    figure("pm_deg", worst, 4)


def adc_switch(corner):
    fcode, qcode = codes.codes_for(corner)
    bench = Bench(corner)

    # f0 with the ADC's sampling capacitors on node 1, then with its sampling switches open
    closed = bench.resonance(fcode, qcode)
    for capacitor in ("clp", "cln"):
        bench.session.alter(capacitor, 1e-18, "capacitance")
    opened = bench.resonance(fcode, qcode)
    figure("f0_closed_mhz", closed.f0 / 1e6, 5)
    figure("f0_open_mhz", opened.f0 / 1e6, 5)
    figure("f0_shift_pct", abs(opened.f0 / closed.f0 - 1) * 100, 4)


def crossing(corner):
    """Our own trim search at a crossing outside CI, then start-up and stability at its codes; a
    crossing that can't be trimmed prints trimmed = 0."""
    bench = Bench(corner)
    try:
        result = bench.search()
    except TrimError as error:
        note(f"trim search fails: {error}")
        figure("trimmed", 0)
        return
    finally:
        bench.close()
    print_trim(result)
    figure("f0_mhz", result.f0 / 1e6, 5)
    figure("q", result.q, 4)
    figure("trimmed", 1)
    startup_at(corner, result.fcode, result.qcode)
    stability_at(corner, (result.fcode, result.qcode),
                 [level for level in range(len(LEVEL_TOPS)) if level not in result.skipped])


BENCHES = {"trim": trim, "function_trimmed": function_trimmed, "im3": im3, "noise": noise,
           "startup": startup, "stability": stability, "adc_switch": adc_switch, "crossing": crossing}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: python3 -m golf.bench " + "|".join(BENCHES))
    main(BENCHES[sys.argv[1]])
