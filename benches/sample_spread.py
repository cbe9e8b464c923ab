#!/usr/bin/env python3
# Spread of INL and DNL over mismatch samples

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("inl_lsb", "dnl_lsb")


def sample_figures(log):
    """Each figure printed exactly once in one sample's log."""
    text = log.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log} prints {name} {len(found)} times, once is needed")
        figures[name] = float(found[0])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL and DNL over the samples of one signoff sim bench folder.")
    parser.add_argument("folder", help="the bench's folder, holding one typ_sample_N folder a sample")
    parser.add_argument("--samples", type=int, required=True, help="samples expected")
    parser.add_argument("--above", type=float, default=0.25, help="count the samples above this, LSB")
    options = parser.parse_args(argv)

    # read every sample's figures
    logs = sorted(Path(options.folder).glob("*_sample_*/post.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != options.samples:
        print(f"sample spread: error: {len(logs)} sample post logs in {options.folder}, "
              f"{options.samples} expected", file=sys.stderr)
        return 1
    try:
        samples = {log.parent.name: sample_figures(log) for log in logs}
    except ValueError as error:
        print(f"sample spread: error: {error}", file=sys.stderr)
        return 1

    # summarise each figure
    for name in FIGURES:
        values = {sample: figures[name] for sample, figures in samples.items()}
        worst = max(values, key=values.get)
        mean = sum(values.values()) / len(values)
        count = sum(value > options.above for value in values.values())
        print(f"sample spread: {name} worst {values[worst]:.4f} ({worst}), mean {mean:.4f}, "
              f"{count} of {len(values)} above {options.above}")
        print(f"{name}_worst = {values[worst]:.6g}")
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_above = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
