"""Writes the envelope model's sample tables under run/pauflo/spec/model/ for the datasheet tests.

    python3 tests/cases/datasheet/model_samples.py

The curves are a rough switched-capacitor estimate, not the model: output in proportion to the ON
cells, a charge-sharing loss that floating cuts and a loss in the floated cells that float mode adds.
"""

import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "run" / "pauflo" / "spec" / "model"

# corner: full-scale dBm, full-scale efficiency, trimmed fcount
CORNERS = {"tt": (12.6, 0.42, 40), "ss_hot": (9.3, 0.405, 36)}
SHARING = {0: 0.8, 1: 0.25}
FLOATED_LOSS = 0.9
FLOAT_GAIN = 1.37
AMPLITUDE_V = 1.36


def point(mode, code, fcount, peak_dbm, peak_efficiency):
    on = code if mode == 0 else min(code, 63 - fcount)
    share = on / 63 * (FLOAT_GAIN if mode else 1.0)
    if share == 0:
        return 0.0, "-inf", "0"
    power = share ** 2
    loss = share * share * (1 / peak_efficiency - 1) + SHARING[mode] * share * (1 - min(share, 1.0))
    loss += FLOATED_LOSS * share * mode
    efficiency = power / (power + loss)
    return AMPLITUDE_V * share, f"{peak_dbm + 20 * math.log10(share):.4f}", f"{100 * efficiency:.3f}"


def main():
    for corner, (peak_dbm, peak_efficiency, fcount) in CORNERS.items():
        lines = ["mode,fcount,code,amplitude_v,phase_deg,pout_dbm,de_pct"]
        for mode in (0, 1):
            for code in range(64):
                amplitude, pout, efficiency = point(mode, code, fcount, peak_dbm, peak_efficiency)
                phase = 0.4 * mode + 0.02 * code
                lines.append(f"{mode},{fcount if mode else 0},{code},{amplitude:.4f},{phase:.3f},{pout},{efficiency}")
        (FOLDER / corner).mkdir(parents=True, exist_ok=True)
        (FOLDER / corner / "model_codes.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
