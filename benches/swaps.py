"""Loop runs with the blocks moved from stand-ins to transistors one at a time"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORDER = ["loop_filter", "constant_gm_bias", "pfd", "charge_pump", "spine_driver", "ring_vco",
         "mode_divider", "tspc_divider"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default=str(ROOT / "build" / "swaps"))
    args = parser.parse_args()
    failures = 0
    for count in range(len(ORDER) + 1):
        transistors = ORDER[:count]
        stand_ins = ORDER[count:]
        label = "+".join(transistors) or "stand-ins"
        work = Path(args.build) / f"{args.corner}-{count}"
        work.mkdir(parents=True, exist_ok=True)
        print(f"swaps: step {count} of {len(ORDER)}, transistors: {', '.join(transistors) or 'none'}",
              flush=True)
        start = time.time()
        env = dict(os.environ, ANNEX_RUN=str(work))
        proc = subprocess.run([sys.executable, str(ROOT / "benches/pll.py"), "loop", "--whole", "--corner", args.corner,
                               "--behavioural", ",".join(stand_ins), "--plot", str(work / "lock.png")],
                              env=env, capture_output=True, text=True)
        figures = [line for line in proc.stdout.splitlines() if " = " in line]
        print(f"swaps: {label}: exit {proc.returncode}, {time.time() - start:.0f} s")
        for line in figures:
            print(f"  {line}")
        if proc.returncode != 0:
            failures += 1
            print("  " + proc.stderr.strip().splitlines()[-1] if proc.stderr.strip() else "  no message")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
