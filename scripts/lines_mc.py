# ------------------------------------------------------------------------------
# lines_mc.py     transistor lines and model over the mismatch samples
# ------------------------------------------------------------------------------

"""Runs the lines bench over the fixed-seed mismatch samples, and the model
bench once, at cold, at slow and at ff, 1.08 V, 105 C, through signoff, and
compares their linearity and code-width sigma. The model bench draws as many
instances as there are samples, with seeds 1 to N, from the point's means
and sigmas, not from the mismatch of the transistor sample of that seed, so
the two sides compare as distributions.

Writes doc/lines_mc.rst (generated, with the runs that made it) and
doc/plots/lines_mc.png. Failures are recorded, not skipped.
"""

import argparse
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, lines, lines_mc, model, raw, taps  # noqa: E402
from measure.edges import Signals  # noqa: E402
from model import bench as model_bench  # noqa: E402

CONFIG = "crossings/lines_mc.toml"
POINTS = {"cold": "ss, 1.08 V, -20 C", "slow": "ss, 1.08 V, 105 C",
          "ff_hot_low": "ff, 1.08 V, 105 C"}
BENCHES = ("lines", "model")


def simulate(point, bench, samples):
    """Runs the lines bench over the samples at one point, or the model bench
    once there, which draws its own instances; returns their folders."""
    out = Path("build/lines_mc") / f"{point}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", point, "--out", str(out)]
    if bench == "lines":
        command += ["--samples", str(samples)]
        folders = [ROOT / out / "spec" / bench / f"{point}_sample_{sample}"
                   for sample in range(1, samples + 1)]
    else:
        folders = [ROOT / out / "spec" / bench / point / f"instance{seed:02d}"
                   for seed in range(1, samples + 1)]
    print("lines-mc: running " + " ".join(command), flush=True)
    # signoff exits 1 where a row is missed; a run's own failure leaves no file
    subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    return folders, " ".join(command)


def transistor_sample(folder):
    found, _, _, _ = lines.thresholds(Signals(raw.read(folder / "waves.raw")))
    ordered = taps.by_number(found)
    widths = lines_mc.code_widths(ordered)
    dnl, inl = taps.linearity(ordered)
    return widths, {"dnl_lsb": dnl, "inl_lsb": inl, "swapped": lines_mc.swapped(widths)}


def model_sample(folder):
    found = model.linearity(model.sweep((folder / "sweep.log").read_text()))
    return lines_mc.model_widths(found), {"dnl_lsb": found["dnl_lsb"],
                                          "inl_lsb": found["inl_lsb"],
                                          "missing": found["missing_codes"]}


def collect(point, samples):
    results, commands = {}, []
    for bench, reader in (("lines", transistor_sample), ("model", model_sample)):
        folders, command = simulate(point, bench, samples)
        commands.append(command)
        rows = []
        for sample, folder in enumerate(folders, 1):
            try:
                widths, found = reader(folder)
                rows.append((sample, widths, found, None))
            except (MeasureError, OSError) as error:
                rows.append((sample, None, None, " ".join(str(error).split())))
        results[bench] = rows
    return results, commands


# ==============================================================================
# Record
# ==============================================================================

def counted(count, noun, verb):
    return f"{count} {noun}{'' if count == 1 else 's'} {verb}{'s' if count == 1 else ''}"


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def figure(value, digits=3):
    return "failed" if value is None else f"{value:.{digits}f}"


def point_record(point, results, commands):
    transistor, modelled = results["lines"], results["model"]
    done_t = [found for _, _, found, error in transistor if error is None]
    done_m = [found for _, _, found, error in modelled if error is None]
    failed = [(bench, sample, error) for bench in BENCHES
              for sample, _, _, error in results[bench] if error]
    swaps_t, over_t = lines_mc.misses(done_t)
    over_m = sum(1 for found in done_m if found["dnl_lsb"] > lines_mc.DNL_MAX)
    missing_m = sum(1 for found in done_m if found["missing"])
    title = f"{point}: {POINTS[point]}"
    text = [title, "-" * len(title), ""]
    text += ["Runs:", ""] + [f"- ``{command}``" for command in commands] + [""]
    text += paragraph(
        f"Of {len(done_t)} transistor samples, {counted(swaps_t, 'sample', 'swap')} a pair "
        f"of thresholds and {counted(over_t, 'sample', 'exceed')} {lines_mc.DNL_MAX} LSB of "
        f"DNL. Of {len(done_m)} model instances, drawn with the same seed numbers, "
        f"{counted(missing_m, 'instance', 'miss')} a code and "
        f"{counted(over_m, 'instance', 'exceed')} {lines_mc.DNL_MAX} LSB.")
    if failed:
        text += ["Runs that gave no figure:", ""]
        text += [f"- {bench} sample {sample}: {error}" for bench, sample, error in failed]
        text.append("")
    text += paragraph("The figures of each sample are given in the following table; the "
                      "transistor columns come from the lines bench, the model columns from "
                      "the model bench's direct sweep of the instance drawn with that seed "
                      "number, which does not share the transistor sample's mismatch.")
    text += [
             "======  =========  =========  ===========  =========  =========  =======",
             "Sample  lines DNL  lines INL  spacing ps   model DNL  model INL  missing",
             "======  =========  =========  ===========  =========  =========  ======="]
    for (sample, widths, found, _), (_, _, other, _) in zip(transistor, modelled):
        spacing = min(widths) if widths else None
        text.append(f"{sample:<6}  {figure(found and found['dnl_lsb']):<9}  "
                    f"{figure(found and found['inl_lsb']):<9}  {figure(spacing, 2):<11}  "
                    f"{figure(other and other['dnl_lsb']):<9}  {figure(other and other['inl_lsb']):<9}  "
                    f"{'failed' if other is None else other['missing']}".rstrip())
    text += ["======  =========  =========  ===========  =========  =========  =======", ""]
    return text


def sigma_record(point, results):
    samples = {bench: [widths for _, widths, _, error in results[bench] if error is None]
               for bench in BENCHES}
    transistor = lines_mc.width_sigma(samples["lines"])
    modelled = lines_mc.width_sigma(samples["model"])
    codes = lines_mc.widest(transistor)
    ratios, departure = lines_mc.agreement(transistor, modelled, codes)
    text = paragraph(
        f"At {point}, the model's code-width sigma on the {len(codes)} codes whose "
        f"transistor sigma is largest lies within {departure * 100:.0f}% of the "
        f"transistors' ({'within' if departure <= 0.3 else 'outside'} the 30% aimed at). "
        "The sigma of every code, in ps over the samples, is given in the following table.")
    text += ["====  ==========  =====  =====",
            "Code  transistor  model  ratio",
            "====  ==========  =====  ====="]
    for code in lines_mc.CODES:
        ratio = modelled[code - 1] / transistor[code - 1] if transistor[code - 1] > 0 else None
        mark = " *" if code in codes else ""
        text.append(f"{code:<4}  {transistor[code - 1]:<10.2f}  {modelled[code - 1]:<5.2f}  "
                    f"{figure(ratio, 2)}{mark}")
    text += ["====  ==========  =====  =====", "",
             f"A star marks the {len(codes)} codes of largest transistor sigma.", ""]
    return text, transistor, modelled


def plot(sigmas):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(1, len(sigmas), figsize=(9, 3), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, (point, (transistor, modelled)) in zip(axes, sigmas.items()):
        axis.plot(list(lines_mc.CODES), transistor, marker="o", markersize=3, label="transistors")
        axis.plot(list(lines_mc.CODES), modelled, marker="s", markersize=3, label="model")
        axis.set_title(f"{point}: {POINTS[point]}", fontsize=8)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code-width sigma (ps)")
    axes[0].legend(fontsize=7)
    figure_.suptitle("generated by scripts/lines_mc.py: lines and model benches, "
                     "20 fixed seeds", fontsize=7)
    figure_.tight_layout()
    folder = ROOT / "doc/plots"
    folder.mkdir(parents=True, exist_ok=True)
    figure_.savefig(folder / "lines_mc.png", dpi=100)
    plt.close(figure_)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--points", default=",".join(POINTS))
    options = parser.parse_args()
    if not 2 <= options.samples <= len(model_bench.INSTANCES):
        raise MeasureError(f"the model bench draws {len(model_bench.INSTANCES)} instances, "
                           f"so 2 to {len(model_bench.INSTANCES)} samples compare")
    points = options.points.split(",")
    unknown = [point for point in points if point not in POINTS]
    if unknown:
        raise MeasureError(f"no point {unknown[0]} in {CONFIG}")

    text = [".. generated by scripts/lines_mc.py (make lines-mc); do not edit", "",
            "Transistor lines and model over the mismatch samples",
            "=====================================================", ""]
    text += paragraph(
        f"The lines bench and the model bench ran over the same {options.samples} fixed "
        f"seeds at each point, through signoff sim on {CONFIG}, with the drawn section "
        "extracted as in the sign-off. The transistor figures come from the lines bench's "
        "thresholds; the model figures from the model's direct sweep.")
    sigmas = {}
    for point in points:
        results, commands = collect(point, options.samples)
        text += point_record(point, results, commands)
        try:
            table, transistor, modelled = sigma_record(point, results)
            text += table
            sigmas[point] = (transistor, modelled)
        except MeasureError as error:
            text += paragraph(f"No sigma comparison at {point}: {' '.join(str(error).split())}.")
    (ROOT / "doc/lines_mc.rst").write_text("\n".join(text))
    print("\n".join(text))
    if sigmas:
        plot(sigmas)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lines-mc: {error}", file=sys.stderr)
        sys.exit(1)
