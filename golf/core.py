"""Command bench of the gyrator core alone: python3 -m golf.core, run by signoff on golf_core."""

import numpy as np

from golf import measure, trim
from golf.ngspice import Session
from golf.testbench import FBITS, FINE_BITS, LEVEL_TOPS, QBITS, ROOT, SWEEP, bits, figure, main, print_trim

# a latched cross-coupled pair holds hundreds of mV across node 1
LATCHED = 0.1


def deck(corner):
    """The core between a bias block and a differential AC current into node 1."""
    lines = ["* golf_core command bench",
             f".include {corner.header}",
             f".include {corner.netlist}",
             # The bias block is the bench's own source of vcm and the OTA references here.
             f".include {ROOT / 'cells/golf_bias.spice'}",
             f"Vdd vdd 0 dc {corner.vdd:.9g}",
             "Iref vdd iref dc 10u",
             # the coarse bits switch the vcm replica's width
             f"Xbias vdd 0 iref vcm ib_ota1 ib_ota2 vdd vdd vdd fcode{FINE_BITS} fcode{FINE_BITS + 1} golf_bias",
             "Iinp 0 n1p dc 0 ac 0.5u",
             "Iinn n1n 0 dc 0 ac 0.5u"]
    pins = []
    for prefix, count in (("fcode", FBITS), ("qcode", QBITS)):
        for index in range(count):
            pin = f"{prefix}{index}"
            lines.append(f"V{pin} {pin} 0 dc 0")
            pins.append(pin)
    lines.append("Xdut vdd 0 n1p n1n gl1 vcm ib_ota1 ib_ota2 " + " ".join(pins) + " golf_core")
    # ties the floating sources of switched-off segments, far below any loss here
    lines += [".options rshunt=1e10", ".end"]
    path = corner.folder / "core_bench.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class CoreBench:
    def __init__(self, corner):
        self.corner = corner
        self.session = Session().start(("set ngbehavior=hsa", "set ng_nomodcheck"))
        self.session.source(deck(corner))

    def set_codes(self, fcode, qcode):
        for prefix, code, count in (("fcode", fcode, FBITS), ("qcode", qcode, QBITS)):
            for index, bit in enumerate(bits(code, count)):
                self.session.alter(f"v{prefix}{index}", float(bit) * self.corner.vdd)

    def resonance(self, fcode, qcode):
        self.set_codes(fcode, qcode)
        self.session.run("op")
        offset = self.session.vector("v(n1p)") - self.session.vector("v(n1n)")
        if abs(float(np.real(offset[0]))) > LATCHED:
            raise trim.Unstable(f"DC point latched at fcode {fcode}, qcode {qcode}")
        self.session.run(SWEEP)
        frequency = np.real(self.session.vector("frequency"))
        impedance = (self.session.vector("v(n1p)") - self.session.vector("v(n1n)")) / 1e-6
        return measure.ac_peak(frequency, impedance)


def core(corner):
    bench = CoreBench(corner)
    result = trim.search(bench.resonance, coarse_bits=FBITS - FINE_BITS, fine_bits=FINE_BITS,
                         qbits=QBITS, tops=LEVEL_TOPS)
    print_trim(result)
    figure("f0_mhz", result.f0 / 1e6, 5)
    figure("q", result.q, 4)


if __name__ == "__main__":
    main(core)
