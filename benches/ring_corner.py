"""Run benches/ring.sp at one corner and trim code and print its period, state widths and resume period."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402


def deck(corner, code):
    with open(os.path.join(ROOT, "benches", "ring.sp")) as f:
        title, body = f.read().split("\n", 1)
    body, count = re.subn(r"^\.param code=\d+", f".param code={code}", body, flags=re.M)
    if count != 1:
        raise SystemExit("benches/ring.sp has no code parameter")
    body = re.sub(r"^\.include (spice|benches)/", lambda m: f".include {ROOT}/{m.group(1)}/", body, flags=re.M)
    return kit.header(corner, title=title.lstrip("* ")) + body


def widths(out):
    found = re.search(r"^widths_ps\s+(.*)$", out, re.M)
    if not found:
        raise SystemExit("ring.sp printed no state widths")
    values = [float(v) for v in re.findall(r"[-+0-9.eE]+", found.group(1))]
    if len(values) != 18 or min(values) <= 0:
        raise SystemExit(f"ring.sp printed {len(values)} state widths: {found.group(1)}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--code", type=int, required=True)
    args = parser.parse_args()

    out = kit.run(deck(args.corner, args.code), timeout=1800)
    period = kit.values(out, "period_ns")[-1]
    resume = kit.values(out, "resume_period_ns")[-1]
    state = widths(out)
    mean = sum(state) / 18
    print(f"{args.corner} code {args.code}: period {period:.4f} ns, resume period {resume:.4f} ns, "
          f"state widths {min(state):.1f} to {max(state):.1f} ps, mean {mean:.1f} ps "
          f"({100 * (min(state) / mean - 1):+.1f}% / {100 * (max(state) / mean - 1):+.1f}%)")
    print("widths_ps " + " ".join(f"{w:.1f}" for w in state))


if __name__ == "__main__":
    main()
