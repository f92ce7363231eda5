"""Model bench under signoff"""

import json
import sys

from model import bench
from model.measure import MeasureError
from model.params import ParamsError

sys.path.insert(0, str(bench.ROOT / "benches"))
import benchlib  # noqa: E402


def main():
    try:
        settings = benchlib.setup(bench.TAG)
        paths = {"header": settings["header"], "netlist": settings["netlist"]}
        stage = bench.model_stage(settings["workdir"], paths, settings["corner"])
    except (benchlib.BenchError, MeasureError, ParamsError, ValueError) as error:
        print(f"[model] error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the model's figures before training, so that they stand even when training fails
    figures = {key: value for key, value in stage[1].items() if isinstance(value, (int, float))}
    benchlib.print_figures(figures)
    try:
        result = bench.train_stage(*stage)
    except (benchlib.BenchError, ValueError) as error:
        print(f"[model] error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the training figures and the codes that the logic found
    codes = result.pop("codes")
    result.pop("models")
    (settings["workdir"] / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    benchlib.print_figures({key: value for key, value in result.items()
                            if isinstance(value, (int, float)) and key not in figures})
    flat = {}
    for key, value in codes.items():
        if isinstance(value, list):
            flat.update({f"code_{key}_{index}": int(item) for index, item in enumerate(value)})
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            flat[f"code_{key}"] = value
    benchlib.print_figures(flat)
    return 0


if __name__ == "__main__":
    sys.exit(main())
