# ------------------------------------------------------------------
# nr_bandwidth.py  line-equation run of the NR bandwidth gain
# ------------------------------------------------------------------
import argparse
import sys

import numpy as np

from model.amplifier import bandwidth_increase_pct, edge_3db, network, rollett, s_matrix
from model.lines import ParameterError, read_parameters

F_SWEEP = np.linspace(0.1e9, 150e9, 2999)
F_K_MAX = 60e9
TARGET_PCT = 6.0
STRENGTHS = np.linspace(0.0, 6.0, 61)
BISECTIONS = 30


def figures(params, strength, s21_off):
    """Bandwidth increase in percent and lowest k up to 60 GHz at one NR strength."""
    s = s_matrix(params, F_SWEEP, strength)
    k, _ = rollett(s[F_SWEEP <= F_K_MAX])
    return bandwidth_increase_pct(F_SWEEP, s21_off, s[:, 1, 0]), k.min()


def first_strength(params, s21_off, reached):
    """Lowest NR strength on the grid where reached(increase, k_min) holds, refined by bisection."""
    previous = STRENGTHS[0]
    for strength in STRENGTHS[1:]:
        if reached(*figures(params, strength, s21_off)):
            low, high = previous, strength
            for _ in range(BISECTIONS):
                middle = 0.5 * (low + high)
                if reached(*figures(params, middle, s21_off)):
                    high = middle
                else:
                    low = middle
            return high
        previous = strength
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="NR bandwidth gain from the line equations")
    parser.add_argument("parameters", help="parameter file (TOML)")
    parser.add_argument("--touchstone", metavar="DIR",
                        help="also write the NR-off and NR-on S parameters as .s2p files")
    args = parser.parse_args(argv)

    try:
        params = read_parameters(args.parameters)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        # Nominal NR against NR off
        s_off = s_matrix(params, F_SWEEP, 0.0)
        s_on = s_matrix(params, F_SWEEP, 1.0)
        s21_off = s_off[:, 1, 0]
        edge_off = edge_3db(F_SWEEP, s21_off)
        edge_on = edge_3db(F_SWEEP, s_on[:, 1, 0])
        increase = bandwidth_increase_pct(F_SWEEP, s21_off, s_on[:, 1, 0])

        # Stability with NR on
        k, delta = rollett(s_on)
        band = F_SWEEP <= F_K_MAX
        worst = np.argmin(k[band])

        # NR strength sweep
        sweep = [figures(params, strength, s21_off) for strength in STRENGTHS]
        best = int(np.argmax([increase_pct for increase_pct, _ in sweep]))
        strength_target = first_strength(params, s21_off, lambda pct, k_min: pct >= TARGET_PCT)
        strength_unstable = first_strength(params, s21_off, lambda pct, k_min: k_min < 1.0)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"nr_off_edge_ghz = {edge_off / 1e9:.2f}")
    print(f"nr_on_edge_ghz = {edge_on / 1e9:.2f}")
    print(f"increase_pct = {increase:.2f}")
    if strength_target is None:
        print(f"The {TARGET_PCT:.0f}% increase is out of reach with these cells, at every NR "
              f"strength up to {STRENGTHS[-1]:.0f} times the planned G_NR.")
    else:
        print(f"nr_strength_for_{TARGET_PCT:.0f}pct = {strength_target:.3f}")
    print(f"best_increase_pct = {sweep[best][0]:.2f}")
    print(f"best_nr_strength = {STRENGTHS[best]:.2f}")
    if strength_unstable is None:
        print(f"k stays above 1 up to {F_K_MAX / 1e9:.0f} GHz at every NR strength "
              f"up to {STRENGTHS[-1]:.0f} times the planned G_NR.")
    else:
        print(f"nr_strength_k_below_1 = {strength_unstable:.3f}")
    print(f"k_min = {k[band][worst]:.3f}")
    print(f"k_min_freq_ghz = {F_SWEEP[band][worst] / 1e9:.2f}")
    print(f"delta_max = {delta[band].max():.3f}")
    print(f"k_min_to_150ghz = {k.min():.3f}")

    if args.touchstone:
        network(params, F_SWEEP, 0.0, name="tolnar_nr_off").write_touchstone(dir=args.touchstone)
        network(params, F_SWEEP, 1.0, name="tolnar_nr_on").write_touchstone(dir=args.touchstone)
    return 0


if __name__ == "__main__":
    sys.exit(main())
