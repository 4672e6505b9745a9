#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import characterize
import oscillator
from characterize import BenchError

# vtc levels at each temperature: 0.70 V at all three for the drift without compensation, and levels
# around 0.70 V plus 3.8 to 5.9 mV/K from 27 C for the sensitivity
GRID = "-40:0.30/0.45/0.70,27:0.55/0.70/0.85,125:0.70/1.05/1.30"
VCTRL_V = 0.80


def frequency(setup, band, temperature_c, vtc_v):
    """Frequency at fixed vctrl with vtc held by a source, from one short run."""
    steps = oscillator.plan([(band, VCTRL_V, True, None)])
    name = f"size_b{band}_t{temperature_c:+.0f}_v{vtc_v * 1e3:.0f}".replace("+", "p").replace("-", "m")
    waves_file = f"{name}.txt"
    deck = oscillator.oscillator_deck(setup, steps, wave_file=waves_file, temperature_c=temperature_c, vtc_v=vtc_v)
    waves = characterize.simulate(setup, name, deck, waves_file, oscillator.VECTORS)
    oscillator.check_temperature((setup.folder / f"{name}.log").read_text(errors="replace"), temperature_c)
    (setup.folder / waves_file).unlink(missing_ok=True)
    return oscillator.read_step(waves, steps[0], float(waves["vbias"][0])).frequency_hz


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Frequency at 0.80 V against band, temperature and vtc.")
    parser.add_argument("--corner")
    parser.add_argument("--bands", required=True, help="band codes, commas between them")
    parser.add_argument("--grid", default=GRID, help="temperature:vtc/vtc/..., commas between temperatures")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    if options.corner:
        environment.setdefault("SIGNOFF_CORNER", options.corner)
    setup = oscillator.setup_from_environment(environment)
    bands = [int(value) for value in options.bands.split(",")]
    grid = []
    for entry in options.grid.split(","):
        temperature, levels = entry.split(":")
        grid += [(float(temperature), float(level)) for level in levels.split("/")]
    cases = [(band, temperature, level) for band in bands for temperature, level in grid]
    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(lambda case: frequency(setup, *case), cases))
    except (BenchError, oscillator.measure.MeasureError, OSError) as error:
        print(f"tcomp sizing: {error}", file=sys.stderr)
        return 1
    for (band, temperature, level), hertz in zip(cases, results):
        print(f"{setup.corner} band {band} temp {temperature:g} vtc {level:.3f} f {hertz:.9g}")
    print(f"cpu_minutes = {characterize.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
