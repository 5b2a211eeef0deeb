import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from margins import sense  # noqa: E402


def main():
    config = blocks.settings()
    params = blocks.measure(config)
    path = config["folder"] / "params.txt"
    blocks.write_params(params, path, "the block runs of the march bench")
    figures = blocks.run_model(config["folder"], path, ["+march", "+replica"])
    for name in ("failures_fast", "failures_lv", "bits_read_fast", "bits_read_lv", "replica_lv_over_fast"):
        if name not in figures:
            raise blocks.BlockError(f"the model printed no {name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, sense.SimulationError, OSError) as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
