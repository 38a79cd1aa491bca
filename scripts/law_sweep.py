"""Equation-level sweep of the vga_ctrl control law through three degenerated stages."""
import numpy as np

GM = 1.5e-3              # stage pair transconductance
RL = 5.3e3               # stage load
RL3 = RL * 25e3 / (RL + 25e3)   # stage 3 load with the 50 kohm differential output load
RD_QUARTER = 33.5e3      # RD of one vga_degen quarter
V_REF = 0.1              # replica voltage
SCALE = 8                # I_T is formed at 1/8 and mirrored up

GB = 6.66e-6             # V-I gain at 1/8 scale, A/V
I0 = 1.25e-6             # Taylor squarer bias
I_P = 3.83e-6            # Taylor origin current
I0_KNEE = 0.625e-6       # knee squarer bias
I_PK = 8.52e-6           # knee origin current, on 2 I_VI
I_ADD = 0.27e-6          # constant term


def square(i_in, i0):
    """One-sided output (4 I0 + I_in)^2 / 16 I0 of the translinear squarer, with its limits."""
    return np.where(i_in <= -4 * i0, 0.0,
                    np.where(i_in >= 4 * i0, i_in, (4 * i0 + i_in) ** 2 / (16 * i0)))


def control_current(vctrl, knee=True):
    i_vi = GB * (vctrl - 0.2)
    i_t = square(i_vi - I_P, I0) + I_ADD
    if knee:
        i_t = i_t + square(2 * i_vi - I_PK, I0_KNEE)
    return SCALE * i_t


def chain_gain_db(i_t):
    gs = 4 * np.maximum(i_t, V_REF / RD_QUARTER) / V_REF
    compression = 2 * gs / (GM + 2 * gs)
    return 20 * np.log10((GM * RL * compression) ** 2 * GM * RL3 * compression)


def linearity_error(vctrl, gain):
    fit = np.polyval(np.polyfit(vctrl, gain, 1), vctrl)
    return gain - fit


def main():
    vctrl = np.linspace(0.2, 1.0, 17)
    for knee in (True, False):
        tag = "knee" if knee else "no_knee"
        i_t = control_current(vctrl, knee)
        gain = chain_gain_db(i_t)
        error = linearity_error(vctrl, gain)
        for v, i, g, e in zip(vctrl, i_t, gain, error):
            print(f"{tag}_gain_db_{v:.2f} = {g:.3f}  (i_t_ua = {i * 1e6:.2f}, error_db = {e:+.3f})")
        print(f"{tag}_span_db = {gain[-1] - gain[0]:.3f}")
        print(f"{tag}_max_db = {gain[-1]:.3f}")
        print(f"{tag}_lin_error_db = {np.abs(error).max():.3f}")


if __name__ == "__main__":
    main()
