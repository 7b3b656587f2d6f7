#==============================================================================
# bench_record.py    One bench run with its record, for a datasheet figure
#==============================================================================
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def record(bench, corner, settings, run, schematic, figure, trace, error):
    """Runs bench once at corner under signoff sim with trace=1 and the given
    settings (name, value). The run must print its figures (a line naming the
    bench and corner and holding figure=) and leave exactly one trace file,
    whose path is returned; anything else raises error.
    """
    command = ["signoff", "sim", "signoff/capnull.toml", bench, "--corner", corner]
    for name, value in list(settings) + [("trace", "1")]:
        command += ["--at", f"{name}={value}"]
    command += ["--samples", "0", "--out", str(run)] + (["--schematic"] if schematic else [])

    # The run leaves the bench's rows at their other points unmeasured, so
    # signoff exits non-zero; the run itself must print its figures.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    lines = [line for line in result.stdout.splitlines()
             if line.startswith(f"{bench} {corner} ") and f"{figure}=" in line]
    if len(lines) != 1:
        raise error(f"{' '.join(command)} printed no {bench} figures:\n{result.stderr}")
    traces = sorted(pathlib.Path(run).glob(f"spec/{bench}/*/{trace}"))
    if len(traces) != 1:
        raise error(f"{run}: expected one {trace}, found {len(traces)}")
    return traces[0]
