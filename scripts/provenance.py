"""Record provenance."""

import ast
import hashlib
import json
import os
import re
import shlex
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^\s*x\S*\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SOURCE = re.compile(r"^\s*source\s+\$root/(\S+)", re.MULTILINE)
DRAW = "proc draw_{cell} "
LAYOUT_ENTRY = "layout/digrail.tcl"
MACRO_ENTRY = "layout/digrail_macro.tcl"
DIGEST_LINE = re.compile(r"^(?:#|\.\.)\s*Digest:\s*sha256\s+([0-9a-f]{64})\s*$", re.MULTILINE)
RECORD_LINE = re.compile(r"^(?:#|\.\.)\s*Record:\s*(\S+)\s*$", re.MULTILINE)

# Command and how to read its version, for each tool a record may depend on
TOOLS = {
    "ngspice": (["ngspice", "--version"], re.compile(r"(ngspice-\S+)")),
    "magic": (["magic", "--version"], re.compile(r"^(\S+)")),
    "signoff": (["signoff", "--version"], re.compile(r"signoff\s+(\S+)")),
    "klayout": (["klayout", "-v"], re.compile(r"KLayout\s+(\S+)")),
    "openvaf": (["openvaf", "--version"], re.compile(r"(OpenVAF\S*\s+\S+)")),
}

# Tools whose version line does not tell one build from another, so their binary is digested too
UNNUMBERED = {"openvaf"}


class ProvenanceError(Exception):
    """An input that cannot be found or read."""


@dataclass
class Inputs:
    """Files, configuration data and tool versions that one record reads."""

    files: set = field(default_factory=set)
    data: dict = field(default_factory=dict)
    tools: set = field(default_factory=set)

    def add(self, other):
        self.files |= other.files
        self.data.update(other.data)
        self.tools |= other.tools
        return self


def _read(root, relative):
    path = Path(root) / relative
    if not path.is_file():
        raise ProvenanceError(f"{relative} is missing")
    return path.read_text(errors="replace")


def _relative(root, path):
    return Path(os.path.relpath(Path(path).resolve(), Path(root).resolve())).as_posix()


def deck_files(root, deck):
    """A deck and every file of the project that it includes, however deep."""
    found, pending = set(), [deck]
    while pending:
        current = pending.pop()
        if current in found:
            continue
        found.add(current)
        for name in INCLUDE.findall(_read(root, current)):
            # The kit's files are covered by its version
            if name.startswith("/") or name.startswith("$"):
                continue
            pending.append(name)
    return found


def cell_files(root, cell):
    """Schematic of a cell and of every cell of the project that it instantiates."""
    found, pending = set(), [cell]
    while pending:
        current = pending.pop()
        relative = f"cells/{current}.spice"
        if relative in found:
            continue
        found.add(relative)
        text = _read(root, relative)
        for line in INSTANCE.findall(text):
            words = [word for word in line.split() if "=" not in word]
            if words and (Path(root) / f"cells/{words[-1].lower()}.spice").is_file():
                pending.append(words[-1].lower())
    return found


def layout_files(root, cells):
    """Layout scripts that draw the given cells and every leaf below them.

    The leaves' entry script and what it sources are always read. The macro's
    entry script is read when a script that it sources draws one of the cells.
    """
    leaves = set()
    for cell in cells:
        leaves |= {Path(name).stem for name in cell_files(root, cell)}
    scripts = sorted(path for path in (Path(root) / "layout").glob("*.tcl"))

    def sourced(entry):
        return {name for name in SOURCE.findall(_read(root, entry)) if "$" not in name}

    found = {LAYOUT_ENTRY} | sourced(LAYOUT_ENTRY)
    for cell in sorted(leaves):
        drawers = {_relative(root, path) for path in scripts if DRAW.format(cell=cell) in path.read_text()}
        if not drawers:
            raise ProvenanceError(f"no layout script draws {cell}")
        found |= drawers
        macro = sourced(MACRO_ENTRY) if (Path(root) / MACRO_ENTRY).is_file() else set()
        if drawers & macro:
            found |= {MACRO_ENTRY} | macro
    return found


def python_files(root, entry):
    """A Python file or module of the project and every project module that it imports."""
    root = Path(root)
    found, pending = set(), [_module_path(root, entry, None)]
    while pending:
        path = pending.pop()
        relative = _relative(root, path)
        if relative in found:
            continue
        found.add(relative)
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            names = []
            if isinstance(node, ast.Import):
                names = [(alias.name, 0) for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [(node.module or "", node.level)]
                names += [(f"{node.module}.{alias.name}" if node.module else alias.name, node.level)
                          for alias in node.names]
            for name, level in names:
                module = _module_path(root, name, path, level, strict=False)
                if module is not None:
                    pending.append(module)
    return found


def _module_path(root, name, importer, level=0, strict=True):
    """File of a project module, searched as Python would from the importer, or None."""
    if name.endswith(".py"):
        path = root / name
        if not path.is_file():
            raise ProvenanceError(f"{name} is missing")
        return path
    if level:
        base = Path(importer).parent
        for _ in range(level - 1):
            base = base.parent
        places = [base]
    else:
        places = [root, root / "scripts"]
        if importer is not None:
            places.insert(0, Path(importer).parent)
    parts = [part for part in name.split(".") if part]
    for place in places:
        candidate = place.joinpath(*parts) if parts else place
        if candidate.is_dir() and (candidate / "__init__.py").is_file():
            # A package run with -m starts at its __main__
            main = candidate / "__main__.py"
            return main if importer is None and main.is_file() else candidate / "__init__.py"
        if candidate.with_suffix(".py").is_file():
            return candidate.with_suffix(".py")
    if strict:
        raise ProvenanceError(f"no project module {name}")
    return None


def command_files(root, command):
    """Project files that a post or bench command runs."""
    words = shlex.split(command)
    if not words or not words[0].startswith("python"):
        raise ProvenanceError(f"cannot follow the command {command!r}")
    if words[1] == "-m":
        found = python_files(root, words[2])
        package = Path(root) / words[2].split(".")[0]
        if (package / "__init__.py").is_file():
            found.add(_relative(root, package / "__init__.py"))
        return found
    return python_files(root, words[1])


def load_config(root, config, text=None):
    """A sign-off configuration with its included files added up, from its file or from text."""
    table = tomllib.loads(_read(root, config) if text is None else text)
    merged = {key: value for key, value in table.items() if key != "include"}
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(root, include)
        for key, value in inner.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**value, **merged[key]}
            else:
                merged.setdefault(key, value)
    return merged


def bench_inputs(root, config, benches, extracted=True, text=None):
    """What the runs of some benches of a configuration read.

    That is each deck with its includes, each post or command script, the
    configuration's cells, netlist and simulator settings and its corners, and
    for an extracted run the schematics and layout scripts of its cells.
    """
    table = load_config(root, config, text)
    known = {bench["name"]: bench for bench in table.get("bench", [])}
    inputs = Inputs(tools={"ngspice", "signoff"})
    used = []
    for name in benches:
        if name not in known:
            raise ProvenanceError(f"{config} has no bench {name}")
        bench = known[name]
        used.append(bench)
        if "deck" in bench:
            inputs.files |= deck_files(root, bench["deck"])
        for key in ("post", "command"):
            if key in bench:
                inputs.files |= command_files(root, bench[key])

    library = table.get("library", {})
    cells = library.get("cells", [])
    for cell in cells:
        inputs.files |= cell_files(root, cell)
    if extracted and library.get("layout"):
        inputs.files |= layout_files(root, cells)
        inputs.tools.add("magic")
    inputs.data[f"{config} benches"] = used
    inputs.data[f"{config} netlists"] = {key: table.get(key) for key in ("library", "cell", "spice")}
    inputs.data["corners"] = table.get("corner", [])
    return inputs


def tool_version(tool):
    """Version of one tool, read from the tool itself."""
    if tool == "kit":
        return kit_version()
    command, pattern = TOOLS[tool]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProvenanceError(f"cannot read the version of {tool}: {error}") from None
    match = pattern.search(done.stdout + done.stderr)
    if not match:
        raise ProvenanceError(f"cannot read the version of {tool} from {' '.join(command)}")
    if tool not in UNNUMBERED:
        return match.group(1)
    binary = shutil.which(command[0])
    return f"{match.group(1)}, binary sha256 {hashlib.sha256(Path(binary).read_bytes()).hexdigest()[:16]}"


def kit_version():
    """The kit's open_pdks build and the commit of its primitive devices."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ProvenanceError("PDK_ROOT is not set, so the kit's version cannot be read")
    info = Path(pdk) / "sky130A" / ".config" / "nodeinfo.json"
    try:
        table = json.loads(info.read_text())
        return (f"sky130A open_pdks {table['build']['open_pdks']} {table['commit']['open_pdks'][:10]}, "
                f"sky130_fd_pr {table['reference']['sky130_fd_pr'][:10]}")
    except (OSError, ValueError, KeyError) as error:
        raise ProvenanceError(f"cannot read the kit's version from {info}: {error}") from None


def versions(tools):
    """Versions of the tools, with the kit's always among them."""
    return {tool: tool_version(tool) for tool in sorted(set(tools) | {"kit"})}


def digest(root, inputs, tool_versions):
    """SHA-256 over every file's path and content, the configuration data and the tool versions."""
    hasher = hashlib.sha256()
    for relative in sorted(inputs.files):
        path = Path(root) / relative
        if not path.is_file():
            raise ProvenanceError(f"{relative} is missing")
        hasher.update(relative.encode() + b"\0" + hashlib.sha256(path.read_bytes()).digest())
    hasher.update(json.dumps(inputs.data, sort_keys=True, default=str).encode())
    hasher.update(json.dumps(tool_versions, sort_keys=True).encode())
    return hasher.hexdigest()


def commit(root, files):
    """Short commit of the tree, and whether any of the files differs from it.

    Records under doc/ that a record reads were written by the same run of make records,
    so only the other files count.
    """
    files = [name for name in files if not name.startswith("doc/")]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *sorted(files)], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ProvenanceError(f"cannot read the commit: {error}") from None
    return head, bool(changed)


def header(root, name, inputs):
    """Provenance lines of a record, without their comment marks."""
    tool_versions = versions(inputs.tools)
    head, changed = commit(root, inputs.files)
    state = " with uncommitted changes to what it reads" if changed else ""
    return [
        f"Record: {name}",
        f"Commit: {head}{state}",
        f"Digest: sha256 {digest(root, inputs, tool_versions)}",
        "Reads: " + " ".join(sorted(inputs.files)),
        "Tools: " + "; ".join(f"{tool} {version}" for tool, version in tool_versions.items()),
    ]


def marked(lines, mark="#"):
    """Provenance lines as comments of a record's format, a CSV's # or an RST file's .."""
    return [f"{mark} {line}" for line in lines]


def recorded(text):
    """Record name and digest that a record's provenance lines give, or None for each that is absent."""
    name = RECORD_LINE.search(text)
    value = DIGEST_LINE.search(text)
    return (name.group(1) if name else None), (value.group(1) if value else None)
