"""Trim mirror gain at all 32 codes, from one DC run of the mirror alone."""

from channel_sim import corner, pins, run_bench, run_deck
from gorcdc.waveform import echoed

CODES = 32
I_IN = 300e-9


def alpha_table():
    """Gain of output 0 at every code, each output held at 0.5 V."""
    c = corner()
    text = f"""gorcdc trim mirror gain at all codes
.include {c['header']}
.include {c['netlist']}
vdd vdda 0 {c['vdd']}
imir mirror_in 0 dc {I_IN:g}
ven en 0 {c['vdd']}
{pins(0, c['vdd'])}
xtrim vdda 0 mirror_in en trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 out4 trim_mirror
vout0 out0 0 0.5
vout1 out1 0 0.5
vout2 out2 0 0.5
vout3 out3 0 0.5
vout4 out4 0 0.5
.control
set num_threads=1
"""
    for code in range(CODES):
        for bit in range(5):
            text += f"alter vtrim{bit} dc = {c['vdd'] if code >> bit & 1 else 0}\n"
        text += f"op\nlet gain = i(vout0) / {I_IN:g}\necho \"alpha_{code} = $&gain\"\n"
    text += ".endc\n.end\n"
    log = run_deck("alpha", text)
    return [echoed(log, f"alpha_{code}") for code in range(CODES)]


def main():
    alpha = alpha_table()
    steps = [b / a for a, b in zip(alpha, alpha[1:])]
    print(f"law_range = {alpha[-1] / alpha[0]:.4f}")
    print(f"law_max_step_pct = {100 * (max(steps) - 1):.3f}")
    print(f"law_min_step_pct = {100 * (min(steps) - 1):.3f}")
    for code, gain in enumerate(alpha):
        print(f"alpha_{code} = {gain:.6f}")


if __name__ == "__main__":
    run_bench("trimlaw", main)
