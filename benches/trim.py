"""Production trim at one corner: counts at code 0, computed code, better neighbour."""

from channel_sim import SPAN_TARGET, alpha_table, production_trim, run_bench

# the trim register resets to code 0, which the production trim counts first anyway
UNTRIMMED_CODE = 0
CONVERGED_WITHIN = 0.011


def main():
    alpha = alpha_table()
    steps = [b / a for a, b in zip(alpha, alpha[1:])]
    print(f"law_range = {alpha[-1] / alpha[0]:.4f}")
    print(f"law_max_step_pct = {100 * (max(steps) - 1):.3f}")
    print(f"law_min_step_pct = {100 * (min(steps) - 1):.3f}")

    trim = production_trim()
    best = trim["chosen"]
    untrimmed = trim["code0"]

    print(f"span_code0_counted_khz = {trim['span0'] / 1e3:.3f}")
    print(f"code = {best['code']}")
    print(f"code_computed = {trim['computed']}")
    print(f"span_counted_khz = {best['counted'] / 1e3:.3f}")
    print(f"span_khz = {best['span'] / 1e3:.3f}")
    print(f"f_low_khz = {best['f_low'] / 1e3:.3f}")
    print(f"f_high_khz = {best['f_high'] / 1e3:.3f}")
    print(f"span_untrimmed_khz = {untrimmed['span'] / 1e3:.3f}")
    print(f"converged = {int(abs(best['counted'] / SPAN_TARGET - 1) <= CONVERGED_WITHIN)}")


if __name__ == "__main__":
    run_bench("trim", main)
