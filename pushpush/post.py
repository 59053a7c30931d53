"""Post scripts of the deck benches: python3 -m pushpush.post BENCH, run by signoff after each
run of benches/BENCH.sp, read the raw files the deck wrote in $SIGNOFF_DIR and print figures.
"""
import math
import os
import sys

from pushpush import measure

TSTOP = 20e-9


def read(run, name):
    return measure.rename_dut(measure.read_raw(os.path.join(run, name + ".raw"), tag=name, tstop=TSTOP))


def osc(run, vdd):
    measure.print_figures(measure.osc_figures(read(run, "osc"), vdd, TSTOP))


def main(bench):
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        {"osc": osc}[bench](run, vdd)
    except measure.RawError as e:
        print(f"* {bench}: no figures: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
