# Keeper benches of obk_dmaj3_4 against direct simulations

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HOLD = ROOT / "benches" / "hold_obk_dmaj3_4.sp"
EXTRACTED = ROOT / "build" / "extracted" / "obk_dmaj3_4.spice"
LIMITS = ROOT / "signoff" / "obkeep.limits.toml"
CORNER = "tt"

# Fewer steps than the bench's own count keep the run short. The bracket still
# nests around the figure that signoff reports, so its ends are what is checked.
STEPS = 7

# Near the highest glitch dyn hangs close to the switching point for hundreds of
# ns, and the outcome there moves by a few mV with the time steps. The direct runs
# therefore stand this far outside the bracket.
GUARD = 5e-3

STATES = {"all_low": 0, "a_high": 1, "b_high": 2, "c_high": 3}

# stimulus of the hold bench, in seconds
FIRST, PRECHARGE, SET, EVALUATE = 1e-9, 3e-9, 3.5e-9, 5e-9


def corner(name):
    limits = tomllib.loads(LIMITS.read_text())
    found = next(entry for entry in limits["corner"] if entry["name"] == name)
    return found | found["params"]


def models(process):
    """The kit's model cards of one process corner, with the sections written out."""
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (folder / "sky130.lib.spice").read_text()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            lines.append(f".include {folder / line.split()[1]}")
        elif line.startswith(".param"):
            lines.append(line)
    return "\n".join(lines)


def header(values, netlist=EXTRACTED):
    assert netlist.exists(), f"{netlist} is missing: run make build first"
    params = " ".join(f"{key}={values[key]}" for key in ("glitch_v", "glitch_ns", "glitch_edge_ps", "evaluate_ns", "load_ff", "slew_ps"))
    return "\n".join([models(values["process"]), f".temp {values['temp']}", f".param vdd={values['vdd']} {params}",
                      f".include {netlist}"])


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed on {deck}"
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|error:)", line) or "failed!" in line]
    assert not errors, f"ngspice reported {errors[:3]} on {deck}"
    return done.stdout


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    assert found, f"{name} was not printed"
    return float(found[-1])


@pytest.fixture(scope="module")
def values():
    return corner(CORNER)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, values):
    """The hold bench as signoff runs it, with a shorter bisection."""
    body = HOLD.read_text().splitlines()[1:]
    assert body[-1] == ".end"
    text = "\n".join([f"* hold bench at {CORNER}", header(values), *body[:-1], f".param glitch_steps={STEPS}", ".end", ""])
    log = ngspice(tmp_path_factory.mktemp("hold"), "hold", text)
    brackets = {state: tuple(map(float, found)) for state, *found in
                re.findall(r"(?m)^state (\w+) survives (\S+) V and fails (\S+) V", log)}
    assert set(brackets) == set(STATES), "the bench did not bisect every state"
    worst = re.search(r"(?m)^worst state (\w+), highest glitch (\S+) V", log)
    assert worst, "the bench named no worst state"
    print(f"bench: switching point {value(log, 'switching_point_v')} V, brackets {brackets}, worst {worst[1]}")
    return {"log": log, "brackets": brackets, "worst": worst[1], "least": float(worst[2])}


@pytest.fixture(scope="module")
def switching_point(tmp_path_factory, values):
    """Where Z equals dyn, swept on the extracted output devices alone."""
    inverter = [line for line in EXTRACTED.read_text().splitlines()
                if re.match(r"X\S+ (Z dyn|\S+ dyn Z) ", line)]
    assert len(inverter) == 3, f"expected the output inverter's three devices, found {inverter}"
    folder = tmp_path_factory.mktemp("inverter")
    text = "\n".join([f"* output inverter of obk_dmaj3_4 at {CORNER}", header(values),
                      ".subckt inverter VPWR VGND VPB VNB dyn Z", *inverter, ".ends",
                      "Vpwr vpwr 0 {vdd}", "Vin dyn 0 0", "Xinv vpwr 0 vpwr 0 dyn z inverter",
                      ".control", "set num_threads=1", f"dc Vin 0 {values['vdd']} 1m",
                      "wrdata sweep.txt v(z)", ".endc", ".end", ""])
    ngspice(folder, "inverter", text)
    rows = [tuple(map(float, line.split())) for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    for (x0, z0), (x1, z1) in zip(rows, rows[1:]):
        if z0 > x0 and z1 <= x1:
            found = x0 + (z0 - x0) * (x1 - x0) / ((z0 - x0) - (z1 - x1))
            print(f"direct sweep: Z = dyn at {found:.5f} V")
            return found
    pytest.fail("Z never crossed dyn in the direct sweep")


def glitch_run(folder, values, state, height, tag):
    """One evaluate phase of the hold bench's stimulus, written out point by point."""
    vdd, slew = values["vdd"], values["slew_ps"] * 1e-12
    edge, top = values["glitch_edge_ps"] * 1e-12, values["glitch_ns"] * 1e-9
    finish = EVALUATE + values["evaluate_ns"] * 1e-9
    glitch = EVALUATE + slew + 1e-9
    held = STATES[state]

    def source(pin, number):
        level = vdd if held == number else 0.0
        start = vdd if pin == "b" else 0.0
        points = [(0, start), (SET, start), (SET + slew, level)]
        if held != number:
            points += [(glitch, level), (glitch + edge, height), (glitch + edge + top, height), (glitch + 2 * edge + top, level)]
        return f"V{pin} {pin} 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"

    clock = [(0, 0), (FIRST, 0), (FIRST + slew, vdd), (PRECHARGE, vdd), (PRECHARGE + slew, 0), (EVALUATE, 0), (EVALUATE + slew, vdd)]
    text = "\n".join([f"* glitch of {height} V in state {state}", header(values),
                      "Vpwr vpwr 0 {vdd}", "Xdut vpwr 0 vpwr 0 a b c clk z obk_dmaj3_4", "Cload z 0 {load_ff*1e-15}",
                      "Vclk clk 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in clock) + ")",
                      source("a", 1), source("b", 2), source("c", 3),
                      ".control", "set num_threads=1", "option reltol=1e-4 trtol=1", f"tran 10p {finish:.6g} 0 10n",
                      f"meas tran z_peak max v(z) from={EVALUATE:.6g} to={finish:.6g}",
                      f"meas tran dyn_low min v(xdut.dyn) from={EVALUATE:.6g} to={finish:.6g}", ".endc", ".end", ""])
    log = ngspice(folder, tag, text)
    return value(log, "z_peak"), value(log, "dyn_low")


def test_switching_point_matches_direct_sweep(bench, switching_point, values):
    measured = value(bench["log"], "switching_point_v")
    print(f"bench {measured:.5f} V, direct {switching_point:.5f} V")
    assert measured == pytest.approx(switching_point, abs=1e-3)

    # a 4:1 skewed inverter switches above a third and below two thirds of the supply
    assert values["vdd"] / 3 < measured < 2 * values["vdd"] / 3


def test_hold_margin_uses_the_switching_point(bench):
    # the first dyn_low is the hold run's, before any glitch
    margin = value(bench["log"], "dyn_margin_mv")
    lows = re.findall(r"(?m)^dyn_low\s*=\s*(\S+)", bench["log"])
    assert lows, "the hold run printed no dyn_low"
    print(f"hold: dyn low {lows[0]} V, margin {margin} mV")
    assert margin == pytest.approx((float(lows[0]) - value(bench["log"], "switching_point_v")) * 1000, abs=0.01)


def test_glitch_bracket_survives_below_and_flips_above(bench, switching_point, values, tmp_path):
    state = bench["worst"]
    passed, failed = bench["brackets"][state]
    print(f"worst state {state}: bench survives {passed} V and fails {failed} V")
    assert passed == bench["least"]
    assert 0 < failed - passed < values["vdd"] / 2 ** (STEPS - 1)
    assert value(bench["log"], "glitch_margin_mv") == pytest.approx((passed - values["glitch_v"]) * 1000, abs=0.01)

    # check that Z stays low and dyn above the switching point just below the bracket
    peak, low = glitch_run(tmp_path, values, state, passed - GUARD, "below")
    print(f"at {passed - GUARD:.4f} V: Z peak {peak:.4f} V, dyn low {low:.4f} V")
    assert peak < min(values["vdd"] / 2, values["glitch_v"])
    assert low > switching_point

    # check that Z flips just above it
    peak, low = glitch_run(tmp_path, values, state, failed + GUARD, "above")
    print(f"at {failed + GUARD:.4f} V: Z peak {peak:.4f} V, dyn low {low:.4f} V")
    assert peak > values["vdd"] / 2 or low < switching_point


# hold bench of obk_dao21_4
AO21 = "obk_dao21_4"
AO21_HOLD = ROOT / "benches" / f"hold_{AO21}.sp"
AO21_EXTRACTED = ROOT / "build" / "extracted" / f"{AO21}.spice"
AO21_STATES = {"all_low": set(), "a1_high": {"A1"}, "a2_high": {"A2"}}


def test_ao21_glitch_states_are_the_legal_false_states():
    spec = tomllib.loads((ROOT / "cells" / AO21 / "cell.toml").read_text())
    function = spec["function"].replace("&", " and ").replace("|", " or ")
    data = [pin for pin in spec["pins"] if pin not in ("CLK", "Z")]

    # check that the bench's states are exactly the held inputs with Z low
    listed = re.search(r"(?m)^foreach state (.+)$", AO21_HOLD.read_text())[1].split()
    print(f"bench states {listed}")
    assert listed == list(AO21_STATES)
    for state, high in AO21_STATES.items():
        levels = {pin: int(pin in high) for pin in data} | {"CLK": 1}
        assert not eval(function, {}, levels), f"Z is high in {state}"
        glitched = levels | {pin: 1 for pin in data if pin not in high}
        assert eval(function, {}, glitched), f"a full glitch in {state} raises no Z"


def test_ao21_hold_bench_bisects_every_state(tmp_path, values):
    body = AO21_HOLD.read_text().splitlines()[1:]
    assert body[-1] == ".end"
    text = "\n".join([f"* {AO21} hold bench at {CORNER}", header(values, AO21_EXTRACTED), *body[:-1],
                      ".param glitch_steps=3", ".end", ""])
    log = ngspice(tmp_path, "hold", text)

    # check each state's bracket and the figure taken from the worst one
    brackets = {state: (float(passed), float(failed)) for state, passed, failed in
                re.findall(r"(?m)^state (\w+) survives (\S+) V and fails (\S+) V", log)}
    print(f"brackets {brackets}")
    assert set(brackets) == set(AO21_STATES)
    least = min(passed for passed, _ in brackets.values())
    assert value(log, "glitch_margin_mv") == pytest.approx((least - values["glitch_v"]) * 1000, abs=0.01)
    assert value(log, "dyn_margin_mv") > 0
