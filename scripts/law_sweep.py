"""Equation-level sweep of the gain servo's law: A = (R_B / R_A) (N / D) in each of three stages."""
import argparse

import numpy as np

CENTRE = 0.6             # vctrl where N = D
V_X = 0.988              # vctrl span of x = 1
RATIO_DB = 6.848         # 20 log(R_B / R_A) for the built ratio of 2.2, the law's centre a stage
STAGE3_LOSS_DB = 1.6     # the 50 kohm output load on stage 3, absent on the replica


def taylor_currents(x, square=True):
    """N and D over I0: the Taylor series of exp(x) and exp(-x), to the square term or to the linear one."""
    half_square = x ** 2 / 2 if square else 0.0
    return 1 + x + half_square, 1 - x + half_square


def chain_gain_db(vctrl, scale=1.0, square=True):
    """Chain gain with V_X and the centre both multiplied by scale (the I x R error of the reference)."""
    x = (vctrl - CENTRE * scale) / (V_X * scale)
    numerator, denominator = taylor_currents(x, square)
    return 3 * (RATIO_DB + 20 * np.log10(numerator / denominator)) - STAGE3_LOSS_DB


def law_figures(vctrl, gain):
    fit = np.polyval(np.polyfit(vctrl, gain, 1), vctrl)
    return gain[-1] - gain[0], gain[-1], float(np.max(np.abs(gain - fit)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=17)
    args = parser.parse_args()
    vctrl = np.linspace(0.2, 1.0, args.points)

    for tag, square in (("taylor", True), ("linear_terms_only", False)):
        gain = chain_gain_db(vctrl, square=square)
        span, top, error = law_figures(vctrl, gain)
        print(f"{tag}_span_db = {span:.3f}")
        print(f"{tag}_max_db = {top:.3f}")
        print(f"{tag}_min_db = {gain[0]:.3f}")
        print(f"{tag}_lin_error_db = {error:.3f}")

    # reference error: tt, then the sign-off corners, then two crossings with rsil against temperature
    for tag, scale in (("scale_0.974", 0.974), ("scale_1.015", 1.015), ("scale_1.345", 1.345), ("scale_0.735", 0.735)):
        gain = chain_gain_db(vctrl, scale=scale)
        span, top, error = law_figures(vctrl, gain)
        print(f"{tag}: span_db = {span:.3f} max_db = {top:.3f} lin_error_db = {error:.3f}")


if __name__ == "__main__":
    main()
