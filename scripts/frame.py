#!/usr/bin/env python3
"""Two conversion frames on transistors with the input stepped by full scale as track falls."""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter
import measure
import spice

PERIOD_NS = converter.PERIOD_NS
LEVELS_LSB = (2.5, 1021.5)
EDGE_NS = 1.0
FRAMES = 2


def input_steps(track_falls, levels):
    """The multiplexer moves to the other level within EDGE_NS of each track fall."""
    points = [(0.0, levels[0])]
    for index, instant in enumerate(track_falls[:FRAMES]):
        before, after = levels[index % 2], levels[(index + 1) % 2]
        points += [(instant, before), (instant + EDGE_NS, after)]
    return points


def main():
    started = time.process_time()
    try:
        settings = spice.environment()
        folder, vref = settings["dir"], settings["vref"]
        cosim, timing = converter.compile_controller(settings["root"], folder,
                                                     ["SHORT_CALIBRATION"])
        events = converter.frame_events(timing, 30000.0)
        samples, falls = events["sample"], events["track_fall"]
        if len(samples) < FRAMES or len(falls) < FRAMES:
            spice.fail(f"controller gave {len(samples)} samples and {len(falls)} track falls")
        levels = [code * vref / 1024 for code in LEVELS_LSB]
        points = input_steps(falls, levels)
        stop_ns = samples[FRAMES - 1] + 13 * PERIOD_NS + 200.0
        window = (samples[0] - 4 * PERIOD_NS, samples[FRAMES - 1] + 12 * PERIOD_NS)
        deck_path = os.path.join(folder, "frame.cir")
        with open(deck_path, "w") as handle:
            handle.write(converter.deck(settings, cosim, points, stop_ns, window,
                                        ["xcore.top"]))
        text = spice.run(deck_path, os.path.join(folder, "frame.log"), timeout=1200,
                         stall=converter.STALL_SECONDS)
        codes = [code for code, _ in measure.controller_events(text)["code"]]
    except (spice.SimulationError, subprocess.CalledProcessError, ValueError, OSError) as error:
        spice.fail(str(error))

    if len(codes) < FRAMES:
        spice.fail(f"only {len(codes)} codes came out of the frames")
    held = [levels[index % 2] for index in range(FRAMES)]
    ideal = [measure.ideal_code(level, vref) for level in held]
    for index, (code, target) in enumerate(zip(codes, ideal)):
        print(f"code_{index + 1} = {code}")
        print(f"ideal_{index + 1} = {target}")
    print(f"track_step_error_lsb = {measure.worst_code_error(codes[:FRAMES], ideal)}")
    print(f"cpu_s = {time.process_time() - started + measure.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
