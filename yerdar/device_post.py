# =============================================================================
# device_post.py  Noise parameters of both stages' transistors
# =============================================================================

import sys

import numpy as np

from yerdar.noiseparams import fit_noise_parameters
from yerdar.post import PostError, run_folder

HEADER     = ["stage", "zs_re", "zs_im", "nf_db"]
STAGES     = (1, 2)
MIN_POINTS = 4


def read_points(path):
    """Source impedances and noise factors of each stage."""
    with open(path, encoding="utf-8") as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if not lines or lines[0].lower().split() != HEADER:
        raise PostError(f"{path}: first line must be '{' '.join(HEADER)}'")

    points = {stage: ([], []) for stage in STAGES}
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        try:
            if len(tokens) != len(HEADER):
                raise ValueError
            stage = int(tokens[0])
            zs_re, zs_im, nf_db = (float(token) for token in tokens[1:])
        except ValueError:
            raise PostError(f"{path}:{number}: expected 'stage zs_re zs_im nf_db', "
                            f"got '{line.strip()}'") from None
        if stage not in points:
            raise PostError(f"{path}:{number}: stage {stage}, expected 1 or 2")
        if not np.all(np.isfinite([zs_re, zs_im, nf_db])):
            raise PostError(f"{path}:{number}: non-finite value")
        points[stage][0].append(complex(zs_re, zs_im))
        points[stage][1].append(10 ** (nf_db / 10))

    for stage, (zs, _) in points.items():
        if len(zs) < MIN_POINTS:
            raise PostError(f"{path}: stage {stage} has {len(zs)} rows, "
                            f"at least {MIN_POINTS} are needed")
    return points


def measure(folder):
    path = folder / "device_noise.txt"
    figures = {}
    for stage, (zs, factors) in read_points(path).items():
        try:
            fmin, rn, zopt = fit_noise_parameters(zs, factors)
        except ValueError as error:
            raise PostError(f"{path}: stage {stage}: {error}") from None
        figures[f"nfmin{stage}_db"] = 10 * np.log10(fmin)
        figures[f"rn{stage}_ohm"] = rn
        figures[f"zopt{stage}_re"] = zopt.real
        figures[f"zopt{stage}_im"] = zopt.imag
    return figures


def main():
    try:
        figures = measure(run_folder())
    except (PostError, OSError, ValueError) as error:
        print(f"device_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
