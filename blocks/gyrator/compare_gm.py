import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import sizing

CONFIG = Path("signoff") / "gyrator.toml"
CORNER = "tt"
FIGURES = ("gm1_us", "gm2_us")
PAIR = re.compile(r"(\w+)=(\S+)")


class CompareError(sizing.SizingError):
    pass


@dataclass(frozen=True)
class Comparison:
    bench: str
    ibias: float
    predicted: float
    measured: float

    @property
    def ratio(self):
        return self.predicted / self.measured

    @property
    def passed(self):
        return sizing.gm_agrees(self.predicted, self.measured)


# SIGNOFF SIM
def run_bench(bench, config=CONFIG, corner=CORNER, root=sizing.ROOT):
    executable = shutil.which("signoff")
    if not executable:
        raise CompareError("signoff not found on PATH")
    command = [executable, "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise CompareError(f"{' '.join(command[1:])} exited with {result.returncode}: {' / '.join(tail)}")
    return result.stdout


def parse_figures(text, bench, corner=CORNER, names=FIGURES):
    """Figures of the one nominal line `BENCH CORNER: name=value, ...` of a signoff sim output."""
    prefix = f"{bench} {corner}:"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise CompareError(f"{len(lines)} result lines for {bench} at {corner} in the signoff sim output, expected one")
    found = {}
    for field in lines[0][len(prefix):].split(","):
        match = PAIR.fullmatch(field.strip())
        if not match:
            raise CompareError(f"{bench}: unreadable field {field.strip()!r} in {lines[0]!r}")
        name, value = match.groups()
        if name in found:
            raise CompareError(f"{bench}: {name} printed twice")
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise CompareError(f"{bench}: no {name} in {lines[0]!r}")
        try:
            value = float(found[name])
        except ValueError as error:
            raise CompareError(f"{bench}: unreadable {name} {found[name]!r}") from error
        if not math.isfinite(value) or value <= 0:
            raise CompareError(f"{bench}: {name} of {found[name]} is not a transconductance")
        figures[name] = value
    return figures


# COMPARISON
def compare(bench, text, table, benches=sizing.BENCHES):
    figures = parse_figures(text, bench)
    measured = sum(figures.values()) / len(figures) * 1e-6
    ibias = sizing.bench_ibias(bench, benches)
    predicted = sizing.predict_gm(table, ibias).gm_ota
    return Comparison(bench, ibias, predicted, measured)


def line(comparison):
    verdict = "ok" if comparison.passed else "FAIL"
    return (
        f"{comparison.bench:<8} ibias {comparison.ibias * 1e6:.2f} uA: gm_ota {comparison.predicted * 1e6:.2f} uS predicted, "
        f"{comparison.measured * 1e6:.2f} uS measured, predicted/measured {comparison.ratio:.3f} "
        f"(limit 1 +/- {sizing.GM_TOLERANCE:g}) {verdict}"
    )


def judge(outputs, table, benches=sizing.BENCHES):
    """Report lines and the failing benches for {bench: signoff sim output}."""
    comparisons = [compare(bench, text, table, benches) for bench, text in outputs.items()]
    failed = [comparison.bench for comparison in comparisons if not comparison.passed]
    return [line(comparison) for comparison in comparisons], failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.gyrator.compare_gm")
    parser.add_argument("benches", nargs="*", default=list(sizing.GM_BENCHES))
    parser.add_argument("--table", default=sizing.TABLE, type=Path)
    args = parser.parse_args(argv)
    try:
        table = sizing.GmIdTable.load(args.table)
        outputs = {bench: run_bench(bench) for bench in args.benches}
        lines, failed = judge(outputs, table)
    except sizing.SizingError as error:
        print(f"compare_gm: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if failed:
        print(f"RESULT: gm prediction off at {', '.join(failed)}")
        return 1
    print("RESULT: gm prediction agrees with the gm benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
