import argparse
import json
import sys
from pathlib import Path

from birail import spice

MIRRORS = [("st", "sf"), ("wt", "wf"), ("Y", "Y_N"), ("m1", "m2"), ("p1", "p2")]


def pairs(result):
    found = [record for record in result["records"]
             if record["section"] == "pairs" and record["measured"]]
    if not found:
        raise SystemExit("and2_causes: the run holds no measured pair")
    if not any(key.startswith("q_") for key in found[0]):
        raise SystemExit("and2_causes: the run has no node charges; run the bench with --nodes")
    if "vpwr_evaluation_fj" not in found[0]:
        raise SystemExit("and2_causes: the run does not split VPWR by half cycle; run it again")
    return found


def causes(result, vdd):
    """Rows (part, kind, greatest less least in fJ) for the two extreme pairs."""
    found = pairs(result)
    least = min(found, key=lambda record: record["energy_fj"])
    greatest = max(found, key=lambda record: record["energy_fj"])
    total = greatest["energy_fj"] - least["energy_fj"]

    def difference(keys, scale=1.0):
        return sum(greatest[key] - least[key] for key in keys) * scale

    rows = [("VPWR in evaluation", "energy", difference(["vpwr_evaluation_fj"])),
            ("VPWR in precharge", "energy", difference(["vpwr_precharge_fj"])),
            ("CLK pin", "energy", difference(["clk_fj"]))]
    pins = sorted({key[:-3] for key in greatest if key.endswith("_fj")}
                  - {"energy", "vpwr", "vpwr_evaluation", "vpwr_precharge", "clk", "compared_supply"})
    for pin in [pin for pin in pins if not pin.endswith("_N")]:
        group = [pin] + ([f"{pin}_N"] if f"{pin}_N" in pins else [])
        rows.append((" and ".join(group) + " pins", "energy", difference([f"{name}_fj" for name in group])))
    # the two rails of a pair are summed, because the extreme pairs may evaluate
    # opposite rails and only their sum compares like with like
    nets = [key[2:-13] for key in greatest if key.startswith("q_") and key.endswith("_precharge_fc")]
    done = set()
    for net in nets:
        if net in done:
            continue
        group = next((pair for pair in MIRRORS if net in pair and all(n in nets for n in pair)), (net,))
        done.update(group)
        rows.append((" and ".join(group) + " in precharge", "charge x Vdd",
                     difference([f"q_{name}_precharge_fc" for name in group], vdd)))
    if "q_cross_pfets_evaluation_fc" in greatest:
        rows.append(("cross pfets in evaluation", "charge x Vdd",
                     difference(["q_cross_pfets_evaluation_fc"], vdd)))
    return least, greatest, total, rows


def main():
    parser = argparse.ArgumentParser(description="energy of the greatest pair less the least, "
                                     "by source and by node")
    parser.add_argument("run", type=Path, help="vectors.json of a --nodes run")
    parser.add_argument("--vdd", type=float, help="supply; default the run's corner")
    parser.add_argument("--floor", type=float, default=0.05, help="fJ below which a row is left out")
    parser.add_argument("--per-vector", action="store_true", help="also every part per vector")
    args = parser.parse_args()
    if not args.run.is_file():
        raise SystemExit(f"and2_causes: no run at {args.run}")
    result = json.loads(args.run.read_text())
    vdd = args.vdd or spice.CORNERS[result["corner"]].vdd
    least, greatest, total, rows = causes(result, vdd)

    print(f"{result['label']}, {result['late']} late, {result['corner']}")
    print(f"least {least['previous']} > {least['vector']} {least['energy_fj']:.2f} fJ, "
          f"greatest {greatest['previous']} > {greatest['vector']} {greatest['energy_fj']:.2f} fJ, "
          f"difference {total:.3f} fJ")
    print(f"{'part':34} {'kind':13} {'fJ':>8} {'share':>7}")
    for name, kind, difference in rows:
        if abs(difference) >= args.floor:
            share = f"{difference / total * 100:6.0f}%" if abs(total) >= 0.01 else "      -"
            print(f"{name:34} {kind:13} {difference:8.3f} {share}")
    if args.per_vector:
        print("per vector, mean over the ordered pairs that end in it")
        found = pairs(result)
        keys = [key for key in found[0] if key.endswith("_fj") and key != "compared_supply_fj"
                or key.startswith("q_") and (key.endswith("_precharge_fc")
                                             or key == "q_cross_pfets_evaluation_fc")]
        vectors = sorted({record["vector"] for record in found})
        print(f"{'':34}" + "".join(f"{vector:>9}" for vector in vectors))
        for key in keys:
            means = [sum(r[key] for r in found if r["vector"] == vector)
                     / sum(1 for r in found if r["vector"] == vector) for vector in vectors]
            print(f"{key:34}" + "".join(f"{value:9.3f}" for value in means))
    nets = sorted({key[2:-8] for key in greatest if key.startswith("v_") and key.endswith("_at_edge")})
    print("voltage at the evaluation edge, least and greatest pair (V)")
    for net in nets:
        key = f"v_{net}_at_edge"
        print(f"  {net:8} {least[key]:6.3f} {greatest[key]:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
