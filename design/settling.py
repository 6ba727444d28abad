#!/usr/bin/env python3
import numpy as np

WINDOW = 470e-9
ERROR = 1e-3
FEEDBACK = (0.2, 0.3, 0.4, 0.5, 0.7, 1.0)
SWITCH_TAU = (0.0, 10e-9, 20e-9, 30e-9, 40e-9)


def step_error(t, tau_loop, tau_switch):
    """Residual of the unit step response of two real poles in series."""
    if tau_switch == 0.0:
        return np.exp(-t / tau_loop)
    if np.isclose(tau_loop, tau_switch):
        tau_loop *= 1 + 1e-9
    return (tau_loop * np.exp(-t / tau_loop) - tau_switch * np.exp(-t / tau_switch)) / (tau_loop - tau_switch)


def ugf_needed(beta, tau_switch):
    low, high = 1e5, 1e10
    if step_error(WINDOW, 1 / (2 * np.pi * high * beta), tau_switch) > ERROR:
        return np.inf
    for _ in range(100):
        middle = np.sqrt(low * high)
        if step_error(WINDOW, 1 / (2 * np.pi * middle * beta), tau_switch) > ERROR:
            low = middle
        else:
            high = middle
    return high


def main():
    print(f"unity-gain frequency in MHz for {ERROR:.1%} settling in {WINDOW * 1e9:.0f} ns")
    print("beta  " + "".join(f"  RC {tau * 1e9:2.0f} ns" for tau in SWITCH_TAU))
    for beta in FEEDBACK:
        row = "".join(f"{ugf_needed(beta, tau) / 1e6:10.2f}" for tau in SWITCH_TAU)
        print(f"{beta:4.2f}  {row}")


if __name__ == "__main__":
    main()
