"""Waveform files of an ideal converter, as the testbench's wrdata writes them."""

from tools import conversion

COLUMNS = ["time", "v(done)"] + [f"v(code{bit})" for bit in range(9, -1, -1)] + ["v(xdut.topp)", "v(xdut.topn)"]
HIGH = 1.8


def ideal_run(inputs, step=0.4e-3, start=0.5e-6, points_per_cycle=4):
    """One conversion a 50 us period for each exact input code in inputs; TOPP - TOPN = step (trial - input)."""
    rows, cycle = [], conversion.CYCLE
    total_cycles = 50 * len(inputs) + 2
    code_shown = 0
    for index in range(total_cycles * points_per_cycle):
        time = start + index * cycle / points_per_cycle
        number, within = divmod(index // points_per_cycle, 50)
        if number >= len(inputs):
            number, within = len(inputs) - 1, 50
        exact = inputs[number]
        code = min(max(int(exact // 1), 0), 1023)
        trials = conversion.trial_codes(code)
        if within < 16:
            on_array = None
        elif within >= 46:
            on_array = code
        else:
            on_array = trials[min((within - 16) // 3, 9)]
        difference = 0.0 if on_array is None else step * (on_array - exact)
        done = within == 49
        if done:
            code_shown = code
        row = [time, HIGH if done else 0.0]
        row += [HIGH if code_shown >> bit & 1 else 0.0 for bit in range(9, -1, -1)]
        row += [0.9 + difference / 2, 0.9 - difference / 2]
        rows.append(row)
    return " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
