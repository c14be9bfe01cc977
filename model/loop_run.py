"""The loop bench's differential loop gain in hold at zero input, written out and plotted."""

import sys
from pathlib import Path

from . import plots, spice

# The bench measures three levels in turn and keeps none of its AC vectors, so the run writes the
# loop gain of the first level, zero.
KEEP = ("  set dm = $curplot\n", "  set dm = $curplot\n  if $level = 0\n    write loop.raw t\n  end\n")


def main():
    setup = spice.Setup.from_environment()
    spice.simulate_bench(setup, "loop", "benches/loop.sp", "loop.raw", [KEEP])
    plots.loop_plot(Path(setup.folder) / "loop.raw", Path(setup.folder) / "loop.png")


if __name__ == "__main__":
    try:
        main()
    except spice.ModelError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
