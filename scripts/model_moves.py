#!/usr/bin/env python3
"""The model bench's comparison rerun on one of its run folders with one parameter moved, to
show which moves the model rows see."""
import os
import sys
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import mimtally  # noqa: E402
import model_bench  # noqa: E402
from waveforms import read_figure  # noqa: E402


def moves(p):
    return [("as measured", {}),
            ("up threshold +60 mV", {"vos_up_v": p.vos_up_v + 0.06}),
            ("up threshold +20 mV", {"vos_up_v": p.vos_up_v + 0.02}),
            ("up threshold -20 mV", {"vos_up_v": p.vos_up_v - 0.02}),
            ("down threshold +20 mV", {"vos_dn_v": p.vos_dn_v + 0.02}),
            ("down threshold -20 mV", {"vos_dn_v": p.vos_dn_v - 0.02}),
            ("decision +125 ns", {"strobe_s": p.strobe_s + 125e-9}),
            ("decision -125 ns", {"strobe_s": p.strobe_s - 125e-9}),
            ("r_dn +1 %", {"r_dn": p.r_dn * 1.01}),
            ("r_dn -1 %", {"r_dn": p.r_dn * 0.99}),
            ("r_up +0.5 %", {"r_up": p.r_up * 1.005})]


def main(folder):
    parameters = mimtally.load_parameters(os.path.join(folder, "parameters.toml"))
    charge = model_bench.charge_parameters(os.path.join(folder, "charge"))
    dark = read_figure(os.path.join(folder, "charge", "run.log"), "i_dark_a") + charge["leak"]
    records = {name: model_bench.clock_record(os.path.join(folder, name), name, clocks)
               for name, clocks in (("ramp", model_bench.RAMP_CLOCKS), ("fall", model_bench.FALL_CLOCKS))}
    photocharge = {name: model_bench.programmed(os.path.join(folder, name, "run.sp"))[0] for name in records}
    print("move | residue_err_pct | count_diff | count_clocks_marginal | count_clocks_differ")
    for label, changes in moves(parameters):
        moved = replace(parameters, **changes)
        results = {name: model_bench.model_record(moved, trace, sampled, photocharge[name], dark)
                   for name, (trace, sampled) in records.items()}
        figures = model_bench.combined(results)
        print(f"{label} | {figures['residue_err_pct']:.3f} | {figures['count_diff']} | "
              f"{figures['count_clocks_marginal']} | {figures['count_clocks_differ']}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_moves.py MODEL_RUN_FOLDER")
    main(sys.argv[1])
