import concurrent.futures
import itertools
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/bosrin_trim.sv", "benches/logic_tb.sv")
REFERENCE_TABLE = "tests/cases/model_reference.csv"
HEADER = "process,code,frequency_hz"
PROCESSES = ("tt", "ss", "ff")
CODES = 64
NOMINAL = 32

REFERENCE_HZ = 32768.0
PERIODS = 32
TARGET_COUNT = 31250
TOLERANCE = 2.0
TARGET_HZ = TARGET_COUNT * REFERENCE_HZ / PERIODS

# the frequencies that a table may hold: the testbench's start pulse needs a few clock
# cycles, and a half period must stay far above its 1 fs time step
LOWEST_HZ = 2e6
HIGHEST_HZ = 1e9

SPREAD_HZ = (20e6, 56e6)
SPREAD_STEPS = 12
EDGE_POINTS = ((0, 0.25), (0, 0.75), (62, 0.25), (62, 0.75))

# the plain process tables also run the testbench's directed sequences, on a scaled copy whose
# 32 MHz lies a quarter step above an odd code. The search then ends with a rounding count, which
# one sequence resets, and at least ten codes away from the first search's result.
SECOND_LOW = 21
SECOND_HIGH = 41
SEQUENCE_FIGURES = ("restart_code", "held_code", "pulse_code")

WORKERS = 2

_compiled = {}
_serial = itertools.count()


class LogicError(Exception):
    pass


# reference tables

def read_table(path):
    """Frequencies by process and code from a generated process,code,frequency_hz file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].startswith("#") or "generated" not in lines[0]:
        raise LogicError(f"{path} does not begin with a '#' line that says how it was generated")
    if len(lines) < 2 or lines[1].strip() != HEADER:
        raise LogicError(f"{path} has no header {HEADER}")

    tables = {process: [None] * CODES for process in PROCESSES}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3:
            raise LogicError(f"{path}:{number}: three fields expected")
        process, code, frequency = fields
        if process not in tables:
            raise LogicError(f"{path}:{number}: unknown process {process}")
        try:
            code = int(code)
            frequency = float(frequency)
        except ValueError as error:
            raise LogicError(f"{path}:{number}: {error}") from error
        if not 0 <= code < CODES:
            raise LogicError(f"{path}:{number}: code {code} out of range")
        if tables[process][code] is not None:
            raise LogicError(f"{path}:{number}: {process} code {code} given twice")
        tables[process][code] = frequency

    for process, table in tables.items():
        if None in table:
            raise LogicError(f"{path}: {process} lacks code {table.index(None)}")
        check_frequencies(table)
    return tables


def check_frequencies(frequencies):
    if len(frequencies) != CODES:
        raise LogicError(f"{len(frequencies)} frequencies, not {CODES}")
    for code, frequency in enumerate(frequencies):
        if not (math.isfinite(frequency) and LOWEST_HZ <= frequency <= HIGHEST_HZ):
            raise LogicError(f"code {code}: {frequency} Hz lies outside {LOWEST_HZ:g} to {HIGHEST_HZ:g} Hz")


# expected result

def ideal_count(frequency):
    return frequency * PERIODS / REFERENCE_HZ


def accepted_codes(frequencies):
    """Codes on which a search may end: the ends when the target lies outside the table, else
    every code within TOLERANCE counts of the nearest, because the count is quantised and the
    reference is asynchronous."""
    counts = [ideal_count(frequency) for frequency in frequencies]
    if min(counts) > TARGET_COUNT:
        return {counts.index(min(counts))}
    if max(counts) < TARGET_COUNT:
        return {counts.index(max(counts))}
    distances = [abs(count - TARGET_COUNT) for count in counts]
    best = min(distances)
    return {code for code, distance in enumerate(distances) if distance <= best + TOLERANCE}


# cases

def scaled(frequencies, factor):
    return [factor * frequency for frequency in frequencies]


def second_table(frequencies):
    """The table on which the directed sequences run."""
    code = SECOND_LOW if min(accepted_codes(frequencies)) >= NOMINAL else SECOND_HIGH
    between = frequencies[code] + 0.25 * (frequencies[code + 1] - frequencies[code])
    return scaled(frequencies, TARGET_HZ / between)


def cases(tables):
    """(name, frequencies) for each process table as it is, scaled so that its code-32 frequency
    steps from SPREAD_HZ[0] to SPREAD_HZ[1], and scaled to put the target between the two
    lowest and the two highest codes."""
    result = [(process, list(tables[process])) for process in PROCESSES]

    low, high = SPREAD_HZ
    last = len(PROCESSES) * SPREAD_STEPS - 1
    for step in range(SPREAD_STEPS):
        for index, process in enumerate(PROCESSES):
            nominal = low * (high / low) ** ((len(PROCESSES) * step + index) / last)
            factor = nominal / tables[process][NOMINAL]
            result.append((f"{process} at {nominal / 1e6:.2f} MHz untrimmed",
                           scaled(tables[process], factor)))

    for process in PROCESSES:
        table = tables[process]
        for code, share in EDGE_POINTS:
            between = table[code] + share * (table[code + 1] - table[code])
            result.append((f"{process} with 32 MHz {share:.2f} of the way from code {code} to {code + 1}",
                           scaled(table, TARGET_HZ / between)))
    return result


# Icarus

def compile_bench(folder):
    """The testbench compiled into folder, once for each folder."""
    folder = os.path.abspath(folder)
    if folder not in _compiled:
        os.makedirs(folder, exist_ok=True)
        program = os.path.join(folder, "logic_tb.vvp")
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        try:
            completed = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                                       capture_output=True, text=True)
        except OSError as error:
            raise LogicError(f"cannot run iverilog: {error}") from error
        if completed.returncode != 0 or not os.path.isfile(program):
            raise LogicError(f"iverilog failed:\n{completed.stdout}{completed.stderr}")
        _compiled[folder] = program
    return _compiled[folder]


def parse(text):
    """Figures, failure messages and unknown-output messages from the testbench's output."""
    figures, failures, unknowns = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or re.match(r"\S+:\d+: \$finish called at \d+", line):
            continue
        if line.startswith("failure: "):
            failures.append(line[len("failure: "):])
            continue
        if line.startswith("unknown: "):
            unknowns.append(line[len("unknown: "):])
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+)", line)
        if not match:
            raise LogicError(f"unexpected testbench output: {line}")
        figures[match.group(1)] = int(match.group(2))
    for name in ("failures", "reset_unknowns"):
        if name not in figures:
            raise LogicError(f"the testbench printed no {name}")
    return figures, failures, unknowns


def write_table(path, frequencies):
    with open(path, "w") as handle:
        handle.write("".join(f"{float(frequency)!r}\n" for frequency in frequencies))


def run(folder, frequencies, name=None, second=None):
    """One search in Icarus on a table of 64 frequencies, and the directed sequences on a second
    table when one is given: what parse reads from the testbench."""
    check_frequencies(frequencies)
    if second is not None:
        check_frequencies(second)
    program = compile_bench(folder)
    name = name or f"search_{next(_serial)}"
    table = os.path.join(os.path.abspath(folder), f"{name}.txt")
    write_table(table, frequencies)
    arguments = [f"+table={table}"]
    if second is not None:
        second_path = os.path.join(os.path.abspath(folder), f"{name}_second.txt")
        write_table(second_path, second)
        arguments.append(f"+second={second_path}")
    try:
        completed = subprocess.run(["vvp", "-n", program, *arguments],
                                   capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run vvp: {error}") from error
    with open(os.path.join(os.path.abspath(folder), f"{name}.log"), "w") as handle:
        handle.write(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise LogicError(f"vvp exited with {completed.returncode}:\n{completed.stdout}{completed.stderr}")
    return parse(completed.stdout)


def search(folder, frequencies):
    """The code on which the trim search ends against a table of 64 frequencies (Hz, by code)."""
    figures, failures, unknowns = run(folder, frequencies)
    if figures["failures"] or figures["reset_unknowns"] or failures or unknowns:
        raise LogicError("the search failed: " + "; ".join(failures + unknowns or [str(figures)]))
    if "code" not in figures:
        raise LogicError("the testbench printed no code")
    if not 0 <= figures["code"] < CODES:
        raise LogicError(f"code {figures['code']} out of range")
    return figures["code"]


# bench

def judge_code(name, figure, frequencies, figures):
    expected = sorted(accepted_codes(frequencies))
    code = figures.get(figure)
    if code is None:
        return [f"{name}: expected {figure} {' or '.join(map(str, expected))}, got none"]
    if code not in expected:
        counts = ", ".join(f"{c}: {ideal_count(frequencies[c]):.1f}" for c in sorted({*expected, code}))
        return [f"{name}: expected {figure} {' or '.join(map(str, expected))}, got {code} "
                f"(ideal counts {counts})"]
    return []


def judge(name, frequencies, figures, failures, unknowns, second=None):
    """Failed checks of one run, each as a line: the testbench's failures and unknown outputs,
    and every code that lies outside those accepted for its table."""
    lines = [f"{name}: {message}" for message in failures]
    lines += [f"{name}: the testbench counted a failure that it did not describe"] * \
        max(0, figures["failures"] - len(failures))
    lines += [f"{name}: unknown {message}" for message in unknowns]
    lines += judge_code(name, "code", frequencies, figures)
    if second is not None:
        for figure in SEQUENCE_FIGURES:
            lines += judge_code(name, figure, second, figures)
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    tables = read_table(os.path.join(ROOT, REFERENCE_TABLE))
    selected = [(name, frequencies, second_table(frequencies) if name in PROCESSES else None)
                for name, frequencies in cases(tables)]
    compile_bench(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda index: run(folder, selected[index][1], f"case_{index}",
                                                  selected[index][2]),
                                range(len(selected))))

    failed = []
    unknowns = 0
    for (name, frequencies, second), (figures, failures, unknown_lines) in zip(selected, results):
        failed += judge(name, frequencies, figures, failures, unknown_lines, second)
        unknowns += figures["reset_unknowns"]

    for line in failed:
        print(f"failed: {line}")
    print(f"runs = {len(selected)}")
    print(f"sequence_runs = {sum(1 for _, _, second in selected if second is not None)}")
    print(f"longest_search_cycles = {max(figures.get('search_cycles', 0) for figures, _, _ in results)}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
