import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "logic"
RTL = ROOT / "rtl" / "figslope_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "figslope_ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "figslope_ctrl_reset_tb.sv"
SEED = 7
TIMEOUT_S = 900


class BenchError(Exception):
    pass


def run(command, log, what):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise BenchError(f"{what} exited with {result.returncode}, log in {log}\n{tail}")
    return result.stdout


def figure(text, name, what):
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{what} printed {len(values)} lines of {name}")
    return int(values[0])


def verilator_bench():
    build = OUT / "verilator"
    binary = build / "figslope_ctrl_tb"
    binary.unlink(missing_ok=True)
    run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps",
         "-Wno-ZERODLY", "--top-module", "figslope_ctrl_tb", "--Mdir", str(build),
         "-o", binary.name, str(RTL), str(BENCH)],
        OUT / "verilator_build.log", "Verilator build")
    text = run([str(binary), f"+verilator+seed+{SEED}"], OUT / "bench.log", "Verilator bench")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:20]:
        print(line, file=sys.stderr)
    return figure(text, "failures", "Verilator bench")


def reset_test():
    image = OUT / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
        OUT / "reset_build.log", "Icarus build")
    text = run(["vvp", "-n", str(image)], OUT / "reset.log", "Icarus reset test")
    for line in [line for line in text.splitlines() if line.startswith("unknown output")][:20]:
        print(line, file=sys.stderr)
    return figure(text, "unknown_outputs", "Icarus reset test")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        failures = verilator_bench()
        unknown_outputs = reset_test()
    except BenchError as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
