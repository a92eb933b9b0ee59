"""fullscale: peak output, drain efficiency, supply power and HD3 at code 63."""

from pauflo.bench import cpu_seconds, main, state, table

F0 = 2.44e9


def figures():
    data = table("fullscale.txt", ["v(out)", "v(vdd2)", "i(vvdd2)", "v(vdd)", "i(vvdd)"])
    found = state(data, F0)
    found["cpu_s"] = cpu_seconds()
    return found


if __name__ == "__main__":
    main(figures)
