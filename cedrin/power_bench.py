# ============================================================================
# power_bench.py  Supply power of the analog top at 6.0 GHz
# ============================================================================

from cedrin import loop_bench as bench

TARGET_HZ = 6.0e9
RATIO     = 24
SETTLE    = 2.5e-9
WINDOW    = 8.0e-9      # two reference periods


def power_deck(setup, coarse, fine):
    """The analog top at fixed codes with the reference running. The logic is
    not in this deck, so the figure is the analog top into its 100 fF load."""
    vdd = setup["vdd"]
    lines = bench.preamble(setup, "analog top at 6.0 GHz") + bench.static_codes(coarse, fine, vdd, RATIO)
    lines += [
        f"Vref REF_SRC 0 pulse(0 {vdd:g} 0.5n 60p 60p 1.94n 4n)", "Rref REF_SRC REF_IN 100",
        *bench.top_instance(), *bench.start(setup, "xtop."),
        bench.transient(f"{SETTLE + WINDOW:.6e}"),
        f".meas tran supply avg i(Vdd) from={SETTLE:.6e} to={SETTLE + WINDOW:.6e}",
        ".meas tran first when v(xtop.outdiv)={vdd/2} rise=20",
        ".meas tran last when v(xtop.outdiv)={vdd/2} rise=60",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    setup = bench.environment()
    setup["folder"].mkdir(parents=True, exist_ok=True)
    setup["ratio"] = RATIO

    def log(text):
        print(f"# {text}", flush=True)

    bench.prepare(setup, log)
    coarse, fine, _, _ = bench.find_codes(setup, log, TARGET_HZ)
    text = bench.ngspice(setup, "power", power_deck(setup, coarse, fine))
    supply = bench.measured(text, "supply")
    frequency = 40 / (bench.measured(text, "last") - bench.measured(text, "first"))
    print(f"coarse_6g = {coarse}")
    print(f"fine_6g = {fine}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"total_mw = {-supply * setup['vdd'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    bench.run(main, "power")
