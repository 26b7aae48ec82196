import numpy as np
import pytest

from golf.measure import ac_peak, noise_rms, phase_margin, tian_loop_gain
from golf.ngspice import FallbackError, Session, SpiceError, spice_number

BOLTZMANN = 1.38064852e-23


@pytest.fixture
def spice():
    session = Session().start(["set ngbehavior=hsa", "set ng_nomodcheck"])
    yield session
    session.close()


def test_spice_numbers():
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("70us") == pytest.approx(70e-6)
    assert spice_number("1e-9") == pytest.approx(1e-9)
    assert spice_number("3M") == pytest.approx(3e-3)
    with pytest.raises(SpiceError):
        spice_number("meg")


def test_ac_of_rc_low_pass(spice, cases):
    spice.source(cases / "rc_step.cir")
    spice.run("ac dec 20 1k 100meg")
    freq = spice.vector("frequency")
    response = spice.vector("v(out)")
    assert np.iscomplexobj(response)
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert np.allclose(response, 1 / (1 + 1j * freq / corner), rtol=1e-9, atol=1e-12)
    assert freq[-1] == pytest.approx(100e6)


def test_transient_and_alter(spice, cases):
    spice.source(cases / "rc_step.cir")
    spice.run("tran 10n 5u 0 10n")
    time = spice.vector("time")
    assert time[-1] == pytest.approx(5e-6)
    assert np.interp(1e-6, time, spice.vector("out")) == pytest.approx(1 - np.exp(-1), abs=2e-3)

    spice.alter("vbias", 0.5)
    spice.run("tran 10n 5u 0 10n")
    time = spice.vector("time")
    assert np.interp(1e-6, time, spice.vector("out")) == pytest.approx(0.5 + 1 - np.exp(-1), abs=2e-3)


def test_alter_turns_q_negative(spice, cases):
    capacitance, inductance, resistance = 1e-9, 6.332574e-6, 397.887
    w0 = 1 / np.sqrt(inductance * capacitance)
    spice.source(cases / "rlc_tank.cir")

    results = {}
    for control in (0.0, 1.256637e-3, 3.769911e-3):
        spice.alter("vq", control)
        spice.run("ac dec 200 1meg 4meg")
        results[control] = ac_peak(spice.vector("frequency"), spice.vector("v(out)"))

    for control, result in results.items():
        conductance = 1 / resistance - control
        assert result.f0 == pytest.approx(w0 / (2 * np.pi), rel=1e-5)
        assert result.q == pytest.approx(w0 * capacitance / conductance, rel=1e-4)
        assert result.gain == pytest.approx(1 / abs(conductance), rel=1e-4)
    assert results[0.0].q == pytest.approx(5.0, rel=1e-4)
    assert results[1.256637e-3].q == pytest.approx(10.0, rel=1e-4)
    assert results[3.769911e-3].q == pytest.approx(-10.0, rel=1e-4)


def test_noise_of_rc(spice, cases):
    spice.source(cases / "rc_noise.cir")
    spectrum = spice.noise("v(out)", "vin", "dec 100 100k 10meg")
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    thermal = 4 * BOLTZMANN * 300.15 * 1e3
    expected = np.sqrt(thermal * corner * (np.arctan(3e6 / corner) - np.arctan(1e6 / corner)))
    assert noise_rms(spectrum.freq, spectrum.output, 1e6, 3e6) == pytest.approx(expected, rel=1e-3)
    assert spectrum.input[0] == pytest.approx(np.sqrt(thermal), rel=1e-3)


@pytest.mark.parametrize("deck", ["tian_loop.cir", "tian_loop_reversed.cir"])
def test_tian_probe_in_ngspice(spice, cases, deck):
    spice.source(cases / deck)
    node = "x" if deck == "tian_loop.cir" else "y"
    sweep = "ac dec 50 10 1g"

    spice.run(sweep)
    freq = spice.vector("frequency")
    v1, i1 = spice.vector(f"v({node})"), spice.vector("i(vi)")
    spice.alter("vi", 0, "acmag")
    spice.alter("ii", 1, "acmag")
    spice.run(sweep)
    v2, i2 = spice.vector(f"v({node})"), spice.vector("i(vi)")
    loop = tian_loop_gain(v1, i1, v2, i2)

    s = 2j * np.pi * freq
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 159.155e-12)
    second = 0.2e-3 * 5e3 / (1 + s * 5e3 * 31.831e-12)
    assert np.allclose(loop, first * second, rtol=1e-6)

    fine = np.logspace(1, 9, 80001)
    s = 2j * np.pi * fine
    exact = 100.0 / ((1 + s * 100e3 * 159.155e-12) * (1 + s * 5e3 * 31.831e-12))
    assert phase_margin(freq, loop) == pytest.approx(phase_margin(fine, exact), abs=0.2)


def test_deck_with_error(spice, cases):
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.source(cases / "unknown_subcircuit.cir")
    with pytest.raises(SpiceError, match="no circuit loaded"):
        spice.run("op")


def test_transient_that_fails(spice, cases):
    spice.source(cases / "stuck_transient.cir")
    with pytest.raises(SpiceError, match="(?i)timestep too small|aborted"):
        spice.run("tran 1n 4u")


def test_missing_deck(spice, cases):
    with pytest.raises(SpiceError, match="deck not found"):
        spice.source(cases / "no_such_deck.cir")


def test_bad_commands(spice, cases):
    spice.source(cases / "rc_step.cir")
    spice.run("op")
    with pytest.raises(SpiceError, match="no vector 'nothere'"):
        spice.vector("nothere")
    with pytest.raises(SpiceError, match="no such command"):
        spice.command("frobnicate now")
    with pytest.raises(SpiceError, match="no such device"):
        spice.alter("vmissing", 1.0)
    with pytest.raises(SpiceError, match="no such parameter"):
        spice.alter("vbias", 1.0, "wobble")
    with pytest.raises(SpiceError, match="not allowed"):
        spice.command("quit")
    with pytest.raises(SpiceError, match="unknown parameter"):
        spice.run("tran 1n 1u 0 1n 2n 3n")

    # the failed run leaves no stale vector behind
    with pytest.raises(SpiceError, match=r"no vector 'v\(out\)'"):
        spice.vector("v(out)")


def test_one_session_at_a_time(spice):
    with pytest.raises(SpiceError, match="another ngspice session"):
        Session().start()


def test_library_override(monkeypatch):
    monkeypatch.setenv("NGSPICE_LIBRARY", "/nonexistent/libngspice.so")
    session = Session()
    assert session.library_path == "/nonexistent/libngspice.so"
    with pytest.raises(SpiceError, match="ngspice"):
        session.start()


def test_strict_operating_point(spice, cases):
    spice.source(cases / "floating_node.cir")
    with pytest.raises(FallbackError, match="transient fallback"):
        spice.run("op", strict_op=True)

    # a later run starts from that solution and needs no fallback
    spice.run("op", strict_op=True)
    assert issubclass(FallbackError, SpiceError)


def test_failed_start_leaves_no_session_open():
    with pytest.raises(SpiceError, match="no such command"):
        Session().start(["frobnicate"])
    Session().start().close()


def test_removed_circuit_leaves_the_one_before(spice, cases):
    spice.source(cases / "rlc_tank.cir")
    spice.source(cases / "floating_node.cir")
    spice.remove_circuit()
    spice.run("ac dec 10 1meg 4meg")
    assert "v(out)" in spice.vectors() or "out" in spice.vectors()
    spice.remove_circuit()
    with pytest.raises(SpiceError, match="no circuit to remove"):
        spice.remove_circuit()
