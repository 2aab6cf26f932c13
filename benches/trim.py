"""Production trim at one corner: counts at code 0, the computed code and its neighbours."""

from channel_sim import print_trim, production_trim, run_bench


def main():
    print_trim(production_trim())


if __name__ == "__main__":
    run_bench("trim", main)
