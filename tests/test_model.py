"""Envelope model of the array in its ideal limit against the switched/floated capacitor PA's closed forms."""

import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
MODEL = REPO / "model" / "pa_model.sv"
BENCH = REPO / "tests" / "cases" / "model_ideal_tb.sv"

# The closed forms are those of "Quadrature Switched/Floated Capacitor Power Amplifier With
# Reconfigurable Self-Coupling Canceling Transformer for Deep Back-Off Efficiency Enhancement"
# (IEEE JSSC, Dec. 2021): section II-A for float mode and the appendix for ground mode. Their VDD is
# the plate's swing, vdd2 here, and each formula below is for one array half.
F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD2 = 2.4
N = 63
C_LSB = 15e-15
R_OPT = 8.0
T_FINITE = 5.0
TOLERANCE = 1e-6

SIZES = {"msb": 4, "b1": 2, "b0": 1}

# ON cells of each n: MSB indices, b1, b0
ON_SETS = {
    63: (tuple(range(15)), True, True),
    48: ((0, 1, 3, 4, 5, 6, 8, 9, 10, 12, 13, 14), False, False),
    33: ((0, 1, 3, 5, 8, 9, 12, 14), False, True),
    17: ((4, 6, 10, 13), False, True),
    6: ((9,), True, False),
    3: ((), True, True),
    1: ((), False, True),
}


@dataclass(frozen=True)
class Case:
    mode: str
    n: int
    ratio: float = 0.0
    series: float = 0.0
    pre: bool = False

    @property
    def name(self):
        name = f"{self.mode}-n{self.n}-r{self.ratio:g}"
        if self.series:
            name += f"-rs{self.series:g}"
        return name + ("-pre" if self.pre else "")


# Switch resistance per LSB that gives t = R_opt / (R_s / N) = T_FINITE in ground mode
SERIES = N * R_OPT / T_FINITE

FLOAT_CASES = ([Case("float", n, 0.0) for n in ON_SETS] + [Case("float", n, 0.3) for n in ON_SETS]
               + [Case("float", 17, 0.3, pre=True)])
GROUND_CASES = [Case("ground", n, 0.3) for n in ON_SETS] + [Case("ground", n, 0.3, SERIES) for n in ON_SETS]
CASES = FLOAT_CASES + GROUND_CASES


# Closed forms, one half

def float_forms(n, ratio):
    """Output power (eq. 8, R_s = 0), dynamic power and drain efficiency (eq. 11, t to infinity)."""
    spread = n + (N - n) * ratio
    q_loaded = 1 / (OMEGA * C_LSB * spread * R_OPT)
    output = 2 * n ** 2 * VDD2 ** 2 / (math.pi ** 2 * spread ** 2 * R_OPT)
    # Eq. 9 as printed is four times this, and does not follow from eq. 8 and eq. 11, so we take
    # the dynamic power that those two imply.
    dynamic = n * (N - n) * ratio / spread ** 2 * VDD2 ** 2 / (2 * math.pi * R_OPT * q_loaded)
    efficiency = 4 * n / (4 * n + math.pi * ratio * (N - n) / q_loaded)
    return output, dynamic, efficiency


def ground_forms(n, series):
    """Output power (eq. 25), dynamic power (eq. 26 with the R_opt of eq. 29), switch loss (eq. 27)
    and drain efficiency (eq. 29)."""
    source = series / N
    q_loaded = 1 / (OMEGA * C_LSB * N * R_OPT)
    output = 2 * VDD2 ** 2 / math.pi ** 2 * (n / N) ** 2 * R_OPT / (R_OPT + source) ** 2
    dynamic = n * (N - n) * VDD2 ** 2 / (2 * math.pi * N ** 2 * q_loaded * R_OPT)
    switch = 2 * VDD2 ** 2 / math.pi ** 2 * (n / N) ** 2 * source / (R_OPT + source) ** 2
    if series == 0:
        efficiency = 4 * n ** 2 / (4 * n ** 2 + math.pi * n * (N - n) / q_loaded)
    else:
        t = R_OPT / source
        dynamic_term = math.pi * n * (N - n) * (t + 1) ** 2 / q_loaded
        efficiency = 4 * n ** 2 * t ** 2 / (4 * n ** 2 * t ** 2 + dynamic_term + 4 * n ** 2 * t)
    return output, dynamic, switch, efficiency


def bottom_plate_slip(n, ratio):
    """Output and dynamic power of one half if a floated cell's C_par were its bottom-plate
    capacitance, with the network still tuned to the true array."""
    slipped = ratio / (1 - ratio)
    true_array = C_LSB * (n + (N - n) * ratio)
    slipped_array = C_LSB * (n + (N - n) * slipped)
    thevenin = 2 / math.pi * VDD2 * n / (n + (N - n) * slipped)
    impedance = complex(R_OPT, 1 / (OMEGA * true_array) - 1 / (OMEGA * slipped_array))
    output = abs(thevenin / impedance) ** 2 * R_OPT / 2
    dynamic = VDD2 ** 2 * F0 * C_LSB * n * (N - n) * slipped / (n + (N - n) * slipped)
    return output, dynamic


# Model runs

def array_capacitance(case):
    if case.mode == "float":
        return C_LSB * (case.n + (N - case.n) * case.ratio)
    return C_LSB * N


def parameters(case):
    """Parameter file text: ideal cells, and a differential load R_d = 2 R_opt in series with the
    reactance that tunes the state's array."""
    lines = {"f0": F0, "vdd2": VDD2, "c_node": 0.0, "p_static": 0.0}
    for size, weight in SIZES.items():
        lines[f"c_unit_{size}"] = weight * C_LSB
        lines[f"c_bottom_{size}"] = case.ratio * weight * C_LSB / (1 - case.ratio)
        lines[f"r_on_{size}"] = case.series / weight
        lines[f"r_on_float_{size}"] = case.series / weight
        lines[f"r_off_{size}"] = case.series / weight
        lines[f"r_float_{size}"] = 0.0

    load = 2 * R_OPT
    reactance = 2 / (OMEGA * array_capacitance(case))
    admittance = 1 / complex(load, reactance)
    divider = load / complex(load, reactance)
    for name, value in (("y_pp", admittance), ("y_nn", admittance), ("y_pn", -admittance),
                        ("y_np", -admittance), ("h_p", divider), ("h_n", -divider)):
        lines[f"{name}_re"] = value.real
        lines[f"{name}_im"] = value.imag
    lines["r_load"] = load
    return "".join(f"{name} {value:.17g}\n" for name, value in lines.items())


def enables(case):
    """en_m, fl_m, en_b and fl_b as integers, with every cell off the ON set floated or OFF."""
    msb, b1, b0 = ON_SETS[case.n]
    on_m = sum(1 << index for index in msb)
    on_b = (2 if b1 else 0) | (1 if b0 else 0)
    if case.mode == "ground":
        return on_m, 0, on_b, 0
    float_m, float_b = 0x7FFF & ~on_m, 3 & ~on_b
    if case.pre:
        return on_m | float_m, float_m, on_b | float_b, float_b
    return on_m, float_m, on_b, float_b


def on_bottom_plates(case):
    msb, b1, b0 = ON_SETS[case.n]
    weights = [4] * len(msb) + [2] * b1 + [1] * b0
    return sum(case.ratio * weight * C_LSB / (1 - case.ratio) for weight in weights)


OUTPUTS = ("amplitude_v", "phase_deg", "pout_w", "pdc_w", "de_pct", "share_w", "plate_w", "switch_w")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} must be on PATH for the model tests")
    folder = tmp_path_factory.mktemp("model")
    assert not any(character.isspace() for character in str(folder)), "the case file splits on spaces"
    image = folder / "model_ideal_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                             "-s", "model_ideal_tb", str(BENCH), str(MODEL)],
                            capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    lines = []
    for number, case in enumerate(CASES):
        path = folder / f"parameters_{number}.txt"
        path.write_text(parameters(case))
        lines.append(" ".join(str(word) for word in (path, *enables(case))))
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")

    result = subprocess.run(["vvp", "-n", str(image), f"+cases={folder / 'cases.txt'}"],
                            capture_output=True, text=True, cwd=folder, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert f"model_ideal_tb: {len(CASES)} cases" in result.stdout, result.stdout[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            words = line.split()
            found[CASES[int(words[1]) - 1]] = dict(zip(OUTPUTS, (float(word) for word in words[2:])))
    assert len(found) == len(CASES)
    return found


def close(value, expected, scale=0.0):
    """Relative agreement, or agreement to TOLERANCE of scale where the expected figure is zero."""
    return abs(value - expected) <= TOLERANCE * max(abs(expected), scale)


def efficiency(figures):
    return figures["pout_w"] / (figures["pdc_w"] - figures["plate_w"])


FULL_SCALE = 2 * 2 * VDD2 ** 2 / (math.pi ** 2 * R_OPT)


# The closed forms themselves

@pytest.mark.parametrize("n", ON_SETS)
def test_closed_forms_agree(n):
    output, dynamic, value = float_forms(n, 0.3)
    assert value == pytest.approx(output / (output + dynamic), rel=1e-12)
    for series in (0.0, SERIES):
        output, dynamic, switch, value = ground_forms(n, series)
        assert value == pytest.approx(output / (output + dynamic + switch), rel=1e-12)
    assert float_forms(n, 1.0)[:2] == pytest.approx(ground_forms(n, 0.0)[:2], rel=1e-12)


# Float mode

@pytest.mark.parametrize("case", FLOAT_CASES, ids=lambda case: case.name)
def test_float_mode_meets_closed_forms(results, case):
    figures = results[case]
    output, dynamic, value = float_forms(case.n, case.ratio)
    assert close(figures["pout_w"], 2 * output), (figures["pout_w"], 2 * output)
    assert close(figures["share_w"], 2 * dynamic, FULL_SCALE), (figures["share_w"], 2 * dynamic)
    assert close(efficiency(figures), value), (efficiency(figures), value)
    assert close(figures["switch_w"], 0.0, FULL_SCALE)


@pytest.mark.parametrize("case", [case for case in FLOAT_CASES if case.ratio > 0 and case.n < N],
                         ids=lambda case: case.name)
def test_float_mode_is_not_the_bottom_plate_slip(results, case):
    figures = results[case]
    output, dynamic = bottom_plate_slip(case.n, case.ratio)
    assert abs(figures["pout_w"] / (2 * output) - 1) > 0.01
    assert abs(figures["share_w"] / (2 * dynamic) - 1) > 0.01


# Ground mode

@pytest.mark.parametrize("case", GROUND_CASES, ids=lambda case: case.name)
def test_ground_mode_meets_closed_forms(results, case):
    figures = results[case]
    output, dynamic, _, _ = ground_forms(case.n, case.series)
    assert close(figures["pout_w"], 2 * output), (figures["pout_w"], 2 * output)
    assert close(figures["share_w"], 2 * dynamic, FULL_SCALE), (figures["share_w"], 2 * dynamic)


# With switch resistance, the carrier part of the current that circulates between ON and OFF cells
# is in the charge-sharing loss, so the switches' loss must hold the load current's part alone.
@pytest.mark.parametrize("case", GROUND_CASES, ids=lambda case: case.name)
def test_ground_mode_losses_meet_closed_forms(results, case):
    figures = results[case]
    _, _, switch, value = ground_forms(case.n, case.series)
    assert close(figures["switch_w"], 2 * switch, FULL_SCALE), (figures["switch_w"], 2 * switch)
    assert close(efficiency(figures), value), (efficiency(figures), value)


# Both modes

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_plate_loss_counts_the_on_plates(results, case):
    expected = 2 * VDD2 ** 2 * F0 * on_bottom_plates(case)
    assert close(results[case]["plate_w"], expected, FULL_SCALE), (results[case]["plate_w"], expected)
