#!/usr/bin/env python3
"""wake: command bench (cell wur_bias) of the whole receiver waking up, judged against its settled
listening state. Runs two decks in $SIGNOFF_DIR through the signoff header and cell netlist:
  benches/wake.sp    supplies ramp up with PD high, PD falls at 5 us, logic in Icarus, to 112 us;
  benches/listen.sp  the same receiver from its listening operating point (PD and PRESET low).
Prints bias_settle_us, f100_mhz, f_listen_mhz, osc_error_pct, power_uw, cpu_s and what it simulated.
"""
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wur import MeasureError  # noqa: E402
from wur.post import report_source, wake_figures  # noqa: E402
from wur.raw import read_raw  # noqa: E402
from wur.spicerun import ROOT, env_path, run, write_deck  # noqa: E402


def main() -> int:
    try:
        d = env_path("SIGNOFF_DIR")
        for name in ("wake", "listen"):
            body = open(os.path.join(ROOT, "benches", f"{name}.sp")).read()
            run(write_deck(name, body, d), d)
        report_source(open(env_path("SIGNOFF_NETLIST")).read())
        wake_figures(read_raw(os.path.join(d, "wake.raw")), read_raw(os.path.join(d, "listen.raw")))
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")
    except (MeasureError, OSError) as e:
        print(f"wake: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
