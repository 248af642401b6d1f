# ============================================================================
# divider_mismatch.py  Divider counts and retiming under threshold mismatch
# ============================================================================

import re

from cedrin import loop_bench as bench
from cedrin import mismatch

DECK    = bench.ROOT / "benches" / "divider.sp"
LEVEL   = bench.ROOT / "spice" / "divider.sp"
TOP     = "divider"
SIGMA_V = 0.015                  # threshold sigma of every FinFET
RATIOS  = tuple(range(16, 25))
FIN_HZ  = 6.3e9

# One DIV period a ratio, the one that holds the change of P. The change
# lands in the short high state, ahead of every swallow window, so that
# period already runs at the new ratio, and a quarter of the divider bench's
# run keeps ten seeds near 6 minutes of CPU at ss.
PERIODS = 1
SETTLE  = 0

FIGURES    = ("wrong_ratios", "ratios_tested", "late_errors", "short_low_ratios", "retime_margin_ps")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATIO_LINE = re.compile(r"(?m)^ratio (\S+) at \S+ GHz: (.*)$")
COUNTS     = re.compile(rf"({NUMBER}) ({NUMBER}) ({NUMBER}), high ({NUMBER}) low ({NUMBER}), ")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def replaced(text, pattern, change, what):
    """The text with its one matching line changed; any other count stops the bench."""
    result, count = re.subn(pattern, change, text, flags=re.M)
    if count != 1:
        raise bench.BenchError(f"the divider deck holds {count} lines of {what}, not one")
    return result


def seed_cells(netlist, level, seed, sigma=SIGMA_V):
    """The bench's cells and the divider level with one seed's copies, the
    copy of the divider to instantiate and its FinFET count."""
    text = netlist.rstrip("\n") + "\n\n" + level
    expected = bench.device_count(text, TOP)
    cells, top, count = mismatch.apply(text, TOP, seed, sigma)
    if count == 0 or count != expected:
        raise bench.BenchError(f"seed {seed} set delvtrand on {count} FinFETs of the {expected} in the divider")
    return cells, top, count


def seed_deck(deck, header, cells, top, seed, periods=PERIODS, settle=SETTLE):
    """The divider bench's deck for one seed, with the corner's header in
    place of its defaults and the seed's cells in place of the divider level."""
    _, _, body = deck.partition("\n")
    if not body.strip():
        raise bench.BenchError("the divider deck has no body")
    text = f"Cedrin divider mismatch bench, seed {seed}, ratios 16 to 24 at 6.3 GHz\n" + body
    text = replaced(text, r"^\.param cwire=\S+ cscale=\S+ vdd=\S+[ \t]*$",
                    lambda match: f".include {header}", "default corner parameters")
    text = replaced(text, r"^\.param periods=\S+ settle=\S+[ \t]*$",
                    lambda match: f".param periods={periods} settle={settle}", "periods a ratio")
    text = replaced(text, r"^\.include \S*divider\.sp[ \t]*$",
                    lambda match: f".include {cells}", "the divider level")
    return replaced(text, r"^(Xdut\s.*\s)divider([ \t]*)$",
                    lambda match: match[1] + top + match[2], "the divider instance")


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def figure(text, name):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})[ \t]*$", text)
    if len(found) != 1:
        raise bench.BenchError(f"the seed's log holds {len(found)} readable lines of {name}, not one")
    return float(found[0])


def analyse(text, measured=PERIODS - SETTLE, fin=FIN_HZ):
    """Wrong ratios, ratios tested, DIV_LATE errors, short low states and the
    least retiming margin of one seed's log. A ratio is wrong where the deck
    says so (a period that is not a whole count, or none measured) or where
    its line shows a count other than N."""
    result = {name: figure(text, name) for name in FIGURES}
    counts = {}
    for ratio, rest in RATIO_LINE.findall(text):
        match = COUNTS.match(rest)
        if not ratio.isdigit() or not match:
            raise bench.BenchError(f"unreadable line in the seed's log: ratio {ratio} at ... {rest}")
        if int(ratio) in counts:
            raise bench.BenchError(f"ratio {ratio} appears twice in the seed's log")
        counts[int(ratio)] = [round(float(value)) for value in match.groups()[:3]]
    if sorted(counts) != list(RATIOS):
        raise bench.BenchError(f"the seed's log holds ratios {sorted(counts)}, not 16 to 24")

    miscounted = sorted(ratio for ratio, values in counts.items() if any(value != ratio for value in values[:measured]))
    result["wrong_ratios"] = max(int(result["wrong_ratios"]), len(miscounted))
    result["miscounted"] = miscounted
    for name in ("ratios_tested", "late_errors", "short_low_ratios"):
        result[name] = int(result[name])

    # The deck starts its least margin at 1 s, so a value past one input
    # period means that no margin was measured.
    margin = result["retime_margin_ps"]
    if not 0 < margin < 1e12 / fin:
        raise bench.BenchError(f"no retiming margin was measured (the deck printed {margin:g} ps)")
    return result


def totals(results):
    """Sums over the seeds, and the least margin with its seed."""
    if not results:
        raise bench.BenchError("no seed ran")
    least = min(results, key=lambda seed: seed["retime_margin_ps"])
    return {
        "wrong_ratios": sum(seed["wrong_ratios"] for seed in results),
        "ratios_tested": sum(seed["ratios_tested"] for seed in results),
        "late_errors": sum(seed["late_errors"] for seed in results),
        "short_low_ratios": sum(seed["short_low_ratios"] for seed in results),
        "retime_margin_ps": least["retime_margin_ps"],
        "retime_margin_seed": least["seed"],
        "seeds": len(results),
    }


def seed_line(result):
    return (f"seed {result['seed']}: {result['wrong_ratios']} wrong ratios, {result['late_errors']} DIV_LATE errors, "
            f"{result['short_low_ratios']} short low states, retiming margin {result['retime_margin_ps']:.1f} ps, "
            f"{result['cpu']:.0f} s CPU")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    setup = bench.environment()
    try:
        return mismatch_run(setup)
    finally:
        print(f"bench_cpu_seconds = {setup['cpu']:.0f}")


def mismatch_run(setup):
    folder = setup["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist, level, deck = setup["netlist"].read_text(), LEVEL.read_text(), DECK.read_text()
    seeds = mismatch.seeds()
    print(f"# corner {setup['corner']}, {setup['vdd']:g} V, {len(seeds)} seeds of {SIGMA_V * 1e3:g} mV sigma, "
          f"{PERIODS - SETTLE} DIV period a ratio measured", flush=True)

    results, finfets = [], 0
    for seed in seeds:
        cells, top, finfets = seed_cells(netlist, level, seed)
        cells_path = folder / f"divider_cells_seed{seed}.spice"
        cells_path.write_text(cells)
        deck_text = seed_deck(deck, setup["header"], cells_path, top, seed)
        before = setup["cpu"]
        text = bench.ngspice(setup, f"divider_seed{seed}", deck_text, retry=False)
        results.append(analyse(text) | {"seed": seed, "cpu": setup["cpu"] - before})
        print(seed_line(results[-1]), flush=True)

    print(f"finfets = {finfets}")
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    for name, value in totals(results).items():
        print(f"{name} = {value:.2f}" if name == "retime_margin_ps" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    bench.run(main, "divider mismatch")
