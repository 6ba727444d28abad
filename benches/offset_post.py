#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, read_log, read_log_figures, report, run_dir  # noqa: E402

# The output offset budget of 20 mV keeps 5 mV for charge injection, which the response
# bench holds on the whole filter. Every mismatch sample is shifted by that share, up in
# output_mv and down in output_low_mv, so that the two rows together hold the sum on both sides.
INJECTION_SHARE_MV = 5.0


def analyse(log_text, design):
    log = read_log_figures(log_text)
    offsets = []
    for ota in (1, 2, 3):
        name = f"vos{ota}_mv"
        if name not in log:
            raise Refused(f"no {name}")
        if abs(log[name]) > 50.0:
            raise Refused(f"{name} = {log[name]:.1f}, the follower is not in its linear range")
        offsets.append(log[name])
    gains = [design["ota_to_vout"][f"ota{ota}"]["dc_gain"] for ota in (1, 2, 3)]
    mismatch = sum(g * v for g, v in zip(gains, offsets))
    return {
        "mismatch_mv": mismatch,
        "output_mv": mismatch + INJECTION_SHARE_MV,
        "output_low_mv": mismatch - INJECTION_SHARE_MV,
    }


def main():
    folder = run_dir()
    return report("offset", lambda: analyse(read_log(folder), json.loads(DESIGN_FILE.read_text())))


if __name__ == "__main__":
    sys.exit(main())
