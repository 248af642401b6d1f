# ============================================================================
# power_bench.py  Supply power of the analog top at 6.0 GHz
# ============================================================================

from cedrin import loop_bench as bench

RATIO     = 24
TARGET_HZ = RATIO * bench.FREF_HZ
TOLERANCE = 0.005                        # of the target frequency
SETTLE    = 2.5e-9
WINDOW    = bench.TREF                   # one period of everything the reference and DIV clock
PERIODS   = int(0.9 * WINDOW * TARGET_HZ)  # DCO periods counted inside the window


def power_deck(setup, coarse, fine):
    """The analog top at fixed codes with the reference running. The logic is
    not in this deck, so the figure is the analog top into its 100 fF load."""
    vdd = setup["vdd"]
    lines = bench.preamble(setup, "analog top at 6.0 GHz") + bench.static_codes(coarse, fine, vdd, RATIO)
    lines += [
        bench.reference(vdd, 0.5e-9), "Rref REF_SRC REF_IN 100",
        *bench.top_instance(), *bench.start(setup, "xtop.", (coarse, fine)),
        bench.transient(f"{SETTLE + WINDOW:.6e}"),
        f".meas tran supply avg i(Vdd) from={SETTLE:.6e} to={SETTLE + WINDOW:.6e}",
        f".meas tran first when v(xtop.outdiv)={{vdd/2}} rise=1 td={SETTLE:.6e}",
        f".meas tran last when v(xtop.outdiv)={{vdd/2}} rise={1 + PERIODS} td={SETTLE:.6e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_frequency(frequency):
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        raise bench.BenchError(f"the analog top ran at {frequency / 1e9:.4f} GHz, more than "
                               f"{TOLERANCE:.1%} from {TARGET_HZ / 1e9:.1f} GHz")


def main():
    setup = bench.environment()
    try:
        return power_run(setup)
    finally:
        print(f"bench_cpu_seconds = {setup['cpu']:.0f}")


def power_run(setup):
    setup["folder"].mkdir(parents=True, exist_ok=True)
    setup["ratio"] = RATIO

    def log(text):
        print(f"# {text}", flush=True)

    bench.prepare(setup, log)
    coarse, fine, _, _ = bench.find_codes(setup, log, TARGET_HZ)
    text = bench.ngspice(setup, "power", power_deck(setup, coarse, fine))
    supply = bench.measured(text, "supply")
    frequency = PERIODS / (bench.measured(text, "last") - bench.measured(text, "first"))
    print(f"coarse_6g = {coarse}")
    print(f"fine_6g = {fine}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"total_mw = {-supply * setup['vdd'] * 1e3:.4f}")
    check_frequency(frequency)
    return 0


if __name__ == "__main__":
    bench.run(main, "power")
