import argparse
import os
import re
import shutil
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
designs = [os.path.join(here, "adder.v"), os.path.join(here, "mux4.v")]
timeout = 300


class MappingError(Exception):
    pass


def library_cells(path):
    if not os.path.isfile(path):
        raise MappingError("library missing: " + path)
    with open(path) as stream:
        text = stream.read()
    cells = set(re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', text, re.MULTILINE))
    if not cells:
        raise MappingError("no cell in library " + path)
    return cells


count_labels = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
                "memories", "memory bits", "processes"}
header_lines = [
    re.compile(r"^\d+(\.\d+)*\. Printing statistics\.$"),
    re.compile(r"^\+-+Local Count, excluding submodules\.$"),
    re.compile(r"^\|\s+\+-Local Area, excluding submodules\.$"),
    re.compile(r"^\|(\s+\|)?$"),
]
number = r"(?:\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|-)"


def read_stat(text, top, library):
    """cells and counts of one stat -liberty report; problems name every cell or line that fails"""
    cells = {}
    problems = []
    module = None
    total = None
    area = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or any(pattern.match(stripped) for pattern in header_lines):
            continue
        match = re.match(r"^=== (\S+) ===$", stripped)
        if match:
            if module is not None:
                problems.append("second module in stat: " + match.group(1))
            module = match.group(1)
            continue
        match = re.match(r"^(\d+)\s+(?:%s\s+)?(%s)$" % (number, "|".join(sorted(count_labels))), stripped)
        if match and module is not None:
            continue
        match = re.match(r"^(\d+)\s+(?:%s\s+)?cells$" % number, stripped)
        if match and module is not None and total is None:
            total = int(match.group(1))
            continue
        match = re.match(r"^(\d+)\s+(?:%s\s+)?([A-Za-z_$\\]\S*)$" % number, stripped)
        if match and total is not None and area is None:
            name = match.group(2)
            if name in cells:
                problems.append("cell listed twice: " + name)
            cells[name] = int(match.group(1))
            if name.startswith("$"):
                problems.append("internal cell " + name)
            elif name not in library:
                problems.append("foreign cell " + name)
            continue
        match = re.match(r"^Area for cell type (\S+) is unknown!$", stripped)
        if match and total is not None:
            name = match.group(1)
            if name.lstrip("\\") in library:
                problems.append("no area for library cell " + name)
            continue
        match = re.match(r"^Chip area for module '\\?(\S+)': (\S+)$", stripped)
        if match and total is not None and area is None:
            if match.group(1) != module:
                problems.append("chip area of module %s in stat of %s" % (match.group(1), module))
            area = match.group(2)
            continue
        if re.match(r"^of which used for sequential elements: ", stripped) and area is not None:
            continue
        problems.append("unreadable stat line: " + stripped)
    if module is None:
        problems.append("no module in stat")
    elif module != top:
        problems.append("stat of module %s, not %s" % (module, top))
    if total is None:
        problems.append("no cell count in stat")
    elif sum(cells.values()) != total:
        problems.append("cells add up to %d, stat says %d" % (sum(cells.values()), total))
    if area is None:
        problems.append("no chip area in stat")
    if not cells and not problems:
        problems.append("no cell in stat")
    return cells, problems


def check_sta_log(text, top):
    problems = [line.strip() for line in text.splitlines() if "Warning" in line or "Error" in line]
    if "linked " + top not in text.splitlines():
        problems.append("OpenSTA did not link " + top)
    return problems


def yosys_message(log):
    lines = log.splitlines()
    errors = [line.strip() for line in lines if line.startswith("ERROR:")]
    message = errors[-1] if errors else "no ERROR line"
    abc_errors = [line[len("ABC: "):].strip() for line in lines if re.match(r"^ABC: (Error|\*\* cmd error)", line)]
    if abc_errors:
        message += " (abc: %s)" % abc_errors[-1]
    return message


def run(command, environment, log_path):
    try:
        result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        with open(log_path, "w") as stream:
            stream.write(output)
        raise MappingError("%s timed out after %d s" % (os.path.basename(command[0]), timeout))
    with open(log_path, "w") as stream:
        stream.write(result.stdout)
    return result.returncode, result.stdout


def map_design(liberty, cells, design, folder):
    top = os.path.splitext(os.path.basename(design))[0]
    if not os.path.isfile(design):
        raise MappingError("design missing: " + design)
    netlist = os.path.join(folder, top + ".v")
    stat = os.path.join(folder, top + ".stat")
    for path in (netlist, stat):
        if os.path.exists(path):
            os.remove(path)
    # abc's scratch folder goes under TMPDIR, kept inside the work folder; abc can hang with TERM unset or dumb
    scratch = os.path.abspath(os.path.join(folder, "tmp"))
    os.makedirs(scratch, exist_ok=True)
    environment = dict(os.environ, DESIGN=design, TOP=top, LIBERTY=os.path.abspath(liberty), NETLIST=netlist,
                       STAT=stat, TMPDIR=scratch, TERM="xterm")
    code, log = run(["yosys", "-c", os.path.join(here, "map.tcl")], environment, os.path.join(folder, top + ".yosys.log"))
    if code != 0:
        return {}, ["yosys exit %d: %s" % (code, yosys_message(log))]
    if not os.path.isfile(stat):
        return {}, ["yosys wrote no stat report"]
    with open(stat) as stream:
        used, problems = read_stat(stream.read(), top, cells)
    if not os.path.isfile(netlist):
        problems.append("yosys wrote no netlist")
    if problems:
        return used, problems
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(here, "link.tcl")], environment,
                    os.path.join(folder, top + ".sta.log"))
    problems = check_sta_log(log, top)
    if code != 0:
        problems.insert(0, "sta exit %d" % code)
    return used, problems


def check_library(liberty, work):
    rows = []
    try:
        cells = library_cells(liberty)
    except MappingError as error:
        return [(liberty, "-", {}, [str(error)])]
    parts = os.path.abspath(liberty).split(os.sep)
    folder = os.path.join(work, *parts[-3:-1], os.path.splitext(parts[-1])[0])
    os.makedirs(folder, exist_ok=True)
    for design in designs:
        name = os.path.splitext(os.path.basename(design))[0]
        try:
            used, problems = map_design(liberty, cells, design, folder)
        except MappingError as error:
            used, problems = {}, [str(error)]
        rows.append((liberty, name, used, problems))
    return rows


def table(rows):
    lines = ["| library | design | cells used | result |", "|---|---|---|---|"]
    for liberty, design, used, problems in rows:
        cells = ", ".join("%s: %d" % (name, used[name]) for name in sorted(used)) or "-"
        result = "pass" if not problems else "FAIL: " + "; ".join(problems)
        lines.append("| %s | %s | %s | %s |" % (liberty, design, cells, result))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="maps the adder and the 4-to-1 mux onto each library")
    parser.add_argument("libraries", nargs="+", metavar="LIBERTY")
    parser.add_argument("--work", default=os.path.join("build", "mapping"), help="netlists, stat reports and logs")
    arguments = parser.parse_args()
    rows = []
    missing = [tool for tool in ("yosys", "sta") if shutil.which(tool) is None]
    if missing:
        rows = [(liberty, "-", {}, ["not on PATH: " + ", ".join(missing)]) for liberty in arguments.libraries]
    else:
        for liberty in arguments.libraries:
            rows.extend(check_library(liberty, arguments.work))
    print(table(rows))
    failed = sum(1 for row in rows if row[3])
    print("mapping: %d of %d runs pass" % (len(rows) - failed, len(rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
