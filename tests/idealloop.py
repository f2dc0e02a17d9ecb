"""Ideal Enscif loop and a bench-like table made from it, for the tests."""

A1 = 0.5
K = 0.2
FS = 0.5


def ideal(x, cycles, offset=0.0):
    """States and bits of the ideal loop from the reset state.

    offset, in FS, is added to the input of the first integrator alone.
    """
    v1, v2, y_prev = 0.0, 0.0, 0
    states = []
    for _ in range(cycles):
        v2 = v2 + v1 + x - y_prev
        y = 1 if v2 >= 0 else -1
        states.append((v1, v2, y))
        v1 = v1 + x + offset - y
        y_prev = y
    return states


def table(states, x=0.25, vdd=1.2, period=62.5e-9, start=0.5e-6, step=0.5e-9, flip2=False, late_bit=0.0,
          next_phase=0.6, p1_lead=0.0):
    """A wrdata-like table: CLK, P1, BIT and both integrator outputs."""
    names = ["time", "v(xin)", "v(clk)", "v(xdut.p1)", "v(bit)",
             "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)"]
    rows = []
    total = start + (len(states) + 1) * period
    sign2 = 1 if flip2 else -1
    t = 0.0
    while t <= total:
        phase = (t % period) / period
        clk = vdd if phase < 0.5 else 0.0
        n = int((t - start) // period) if t >= start else -1
        ahead = t + p1_lead
        n_p1 = int((ahead - start) // period) if ahead >= start else -1
        p1 = vdd if n_p1 >= 0 and 0.02 < (ahead % period) / period < 0.5 else 0.0

        # state n holds through P1 of cycle n; y[n] appears after the decision
        v1 = states[n][0] if 0 <= n < len(states) else 0.0
        v2 = states[n][1] if 0 <= n < len(states) else 0.0
        decided = n if phase > 0.55 + late_bit else n - 1
        y = states[decided][2] if 0 <= decided < len(states) else -1
        if 0 <= n and phase >= next_phase and n + 1 < len(states):
            v1 = states[n + 1][0]

        out1 = A1 * FS * v1
        out2 = sign2 * K * FS * v2
        rows.append([t, x, clk, p1, vdd if y > 0 else 0.0,
                     0.55 + out1 / 2, 0.55 - out1 / 2, 0.55 + out2 / 2, 0.55 - out2 / 2])
        t += step
    return names, rows


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
