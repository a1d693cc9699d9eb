#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# the corners of the sizing report
CORNERS = ("tt", "ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rbcs_cbcs")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STATES = ("idd_q_ma", "idd_hi_ma", "idd_od_ma")


class SimulatedError(Exception):
    pass


def figures(log):
    if not log.is_file():
        raise SimulatedError(f"{log} is missing")
    found = []
    for number, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulatedError(f"{log}:{number}: {line!r} holds no number") from None
        found.append((match.group(1), value))
    return found


def values(found, name, count, log):
    picked = [value for key, value in found if key == name]
    if len(picked) != count:
        raise SimulatedError(f"{log}: {len(picked)} values of {name}, expected {count}")
    return picked


def step_parts(found, delays, log):
    """Parts of each carrier's slowest step at a rising zero crossing, the one the sizing predicts."""
    parts = {name: values(found, f"{name}_ns", 8, log) for name in ("rectifier", "filter", "loop")}
    rows = []
    for first, megahertz in ((0, 900), (4, 1880)):
        # a step at a rising crossing waits a blocking half, so its rectifier part is the longer one
        waits = parts["rectifier"][first : first + 4]
        longest = max(waits)
        if longest <= 0:
            raise SimulatedError(f"{log}: no step at {megahertz} MHz waits for a conducting half-cycle")
        rising = [first + k for k, wait in enumerate(waits) if wait > longest / 2]
        slowest = max(rising, key=lambda k: delays[k])
        rows += [(f"{name}_{megahertz}mhz_ns", parts[name][slowest]) for name in ("rectifier", "filter", "loop")]
    return rows


def corner_rows(spec, corner):
    rows = []

    # supply prints no input, A_hi and overdrive at each carrier; the worse carrier is kept
    log = spec / "supply" / corner / "post.log"
    supply = values(figures(log), "idd_ma", 6, log)
    for k, key in enumerate(STATES):
        rows.append((key, max(supply[k], supply[k + 3])))

    log = spec / "cv" / corner / "post.log"
    found = figures(log)
    ratios = values(found, "ratio", 2, log)
    rows.append(("cv_ratio_900mhz", ratios[0]))
    rows.append(("cv_ratio_1880mhz", ratios[1]))
    wired = values(found, "ratio_wired", 2, log)
    rows.append(("cv_ratio_wired_900mhz", wired[0]))
    rows.append(("cv_ratio_wired_1880mhz", wired[1]))
    rows.append(("vgw_od_v", max(1.0 - vy for vy in values(found, "vy_od", 2, log))))

    log = spec / "stress" / corner / "command.log"
    found = figures(log)
    rows.append(("max_v", max(values(found, "max_v", 2, log))))
    rows.append(("riso_body_v", max(values(found, "rppd_body_v", 2, log))))

    # the envelope, step and transfer benches print per carrier, 0.9 GHz first; the worse carrier
    # is kept for the bandwidth and the residual, each carrier for the delay and the ripple
    log = spec / "envelope" / corner / "post.log"
    rows.append(("envelope_bw_mhz", min(values(figures(log), "bw_mhz", 2, log))))

    log = spec / "step" / corner / "post.log"
    found = figures(log)
    delays = values(found, "delay_ns", 8, log)
    rows.append(("step_delay_900mhz_ns", max(delays[:4])))
    rows.append(("step_delay_1880mhz_ns", max(delays[4:])))
    rows += step_parts(found, delays, log)

    log = spec / "transfer" / corner / "post.log"
    found = figures(log)
    rows.append(("transfer_dev_db", max(values(found, "dev_db", 2, log))))
    ripples = values(found, "ripple_mv", 2, log)
    rows.append(("ripple_900mhz_mv", ripples[0]))
    rows.append(("ripple_1880mhz_mv", ripples[1]))

    log = spec / "quiescent" / corner / "post.log"
    found = figures(log)
    rows.append(("vy_q_v", values(found, "vy_mv", 1, log)[0] / 1000.0))
    rows.append(("vgw_q_v", values(found, "vgw_v", 1, log)[0]))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="simulated figures of the last signoff run for the sizing report")
    parser.add_argument("--spec", default="build/signoff/phase_injector/spec")
    parser.add_argument("--out", default="build/sizing/simulated.csv")
    options = parser.parse_args(arguments)
    spec = Path(options.spec)
    try:
        lines = ["name,corner,value"]
        for corner in CORNERS:
            lines += [f"{name},{corner},{value:.6g}" for name, value in corner_rows(spec, corner)]
    except SimulatedError as error:
        print(f"simulated: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
