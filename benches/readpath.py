#!/usr/bin/env python3
"""Read path bench: model, training, transistor lane, hysteresis ladder"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import benchlib as bl  # noqa: E402
import lane  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.params import ParamsError  # noqa: E402
from model.predict import predict  # noqa: E402

STAGES = ("model", "lane", "hysteresis")
TRAINING_FIGURES = ("wake_clocks", "training_us", "wake_clocks_hot", "sampling_shift_ui", "model_shift_ui",
                    "hot_ber_log10", "hot_wake_failed")


def code_figures(codes):
    """The trained codes as flat figures."""
    flat = {}
    for key, value in codes.items():
        if isinstance(value, list):
            flat.update({f"code_{key}_{index}": int(item) for index, item in enumerate(value)})
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            flat[f"code_{key}"] = value
    return flat


def unmeasured(result, stage):
    """Report the front-end figures that could not be measured; true where the stage must fail for them.

    Only the model bench holds rows on them, so the lane notes them and goes on.
    """
    kind = "error: " if stage == "model" else ""
    for problem in result.get("unmeasured", []):
        print(f"[{stage}] {kind}not measured: {problem}", file=sys.stderr, flush=True)
    return stage == "model" and bool(result.get("unmeasured"))


def error_pct(model_value, lane_value):
    if lane_value <= 0:
        raise bl.BenchError(f"the transistor figure {lane_value} leaves no base for the model's error")
    return 100.0 * abs(model_value - lane_value) / lane_value


def compare(params, codes, sequences, figures):
    """Model against transistors on the lane's own bit sequences, at the logic's codes."""
    heights, widths, setups, holds = [], [], [], []
    for sequence in sequences:
        got = predict(params, sequence["bits"], sequence["neighbours"], codes["deskew"][0],
                      codes["strobe_delay"], start=sequence["start"])
        heights.append(got["eye_height_mv"])
        widths.append(got["eye_width_ui"])
        setups.append(got["setup_ps"])
        holds.append(got["hold_ps"])
    model = {"predicted_eye_height_mv": min(heights), "predicted_eye_width_ui": min(widths),
             "predicted_setup_ps": min(setups), "predicted_hold_ps": min(holds)}
    # The model's eye width is the largest gap between its transition phases, so its spread is the rest of the UI
    model["model_transition_spread_ps"] = lane.UI * 1e12 * (1 - model["predicted_eye_width_ui"])
    model["height_error_pct"] = error_pct(model["predicted_eye_height_mv"], figures["eye_height_mv"])
    model["width_error_pct"] = error_pct(model["predicted_eye_width_ui"], figures["eye_width_ui"])
    return model


def main(argv):
    stage = argv[1] if len(argv) > 1 else "model"
    if stage not in STAGES:
        print(f"[readpath] error: unknown stage {stage}; use one of {', '.join(STAGES)}", file=sys.stderr)
        return 2
    try:
        settings = bl.setup(stage)
        paths = {"header": settings["header"], "netlist": settings["netlist"]}

        # The hysteresis ladder needs only the comparator's staircases and the preamp's trim step
        if stage == "hysteresis":
            bl.print_figures(model_bench.hysteresis_stage(settings["workdir"], paths, settings["corner"]))
            return 0

        # Characterise and build the model. The lane needs only the corner's own condition, so it
        # leaves the hot wake to the model bench, which is off its critical path.
        state = model_bench.model_stage(settings["workdir"], paths, settings["corner"], hot_cases=stage == "model")
        result = state[1]
        models = result["models"]

        # The lane judges its own eye, so there the model's figures carry a prefix
        prefix = "" if stage == "model" else "model_"
        bl.print_figures({f"{prefix}{key}": value for key, value in result.items()
                          if isinstance(value, (int, float)) and not isinstance(value, bool)})

        # Train the logic on the model. A logic that cannot train leaves the training and wake rows
        # without a value, which fails them, while the model's own figures above still stand.
        try:
            trained = model_bench.train_stage(*state)
        except model_bench.TrainingFailed as error:
            # The lane has nothing to run without codes, so there it is an error
            kind = "" if stage == "model" else "error: "
            print(f"[{stage}] {kind}the logic did not train on the model: {error}", file=sys.stderr, flush=True)
            bl.print_figures({"trained": 0})
            if stage == "model":
                return 1 if unmeasured(result, stage) else 0
            return 1
        codes = trained["codes"]
        bl.print_figures({f"{prefix}{key}": trained[key] for key in TRAINING_FIGURES if key in trained})
        bl.print_figures({"trained": 1})
        bl.print_figures(code_figures(codes))
        if unmeasured(result, stage):
            return 1
        if stage == "model":
            return 0

        # Run the transistor lane at the logic's codes and compare
        # The lane runs on the channel that the model stage extracted at this corner
        params = models["corner"]
        figures = lane.run(settings["workdir"], dict(paths, channel=result["channel"]), settings, codes, model=params)
        sequences = figures.pop("sequences")
        figures.update(compare(params, codes, sequences, figures))
        bl.print_figures(figures)
    except (bl.BenchError, MeasureError, ParamsError, ValueError, KeyError) as error:
        print(f"[{stage}] error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
