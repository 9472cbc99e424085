"""Write the core's schematic with the estimated wire loads of ip/wire_loads.spice, or a deck on it."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WiringError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def subcircuits(text, path):
    """{name: (ports, body lines)} of every .subckt in a file, with + lines joined."""
    found, current = {}, None
    for number, line in enumerate(text.replace("\n+", " ").split("\n"), start=1):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if current:
                raise WiringError(f"{path}:{number}: .subckt inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word and word.lower() != "params:"], [])
        elif first == ".ends":
            if not current:
                raise WiringError(f"{path}:{number}: .ends with no .subckt")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise WiringError(f"{path}: .subckt {current} has no .ends")
    return found


def nets(lines):
    """Every node name on the element lines of a body."""
    named = set()
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        named.update(word.lower() for word in plain[:-1])
    return named


def wired_core(core_path, loads_path):
    core_path, loads_path = Path(core_path), Path(loads_path)
    loads = subcircuits(loads_path.read_text(), loads_path)
    output = []
    used = set()

    # blocks from the core's own includes, each with its loads
    includes = re.findall(r"(?im)^\.include\s+(\S+)", core_path.read_text())
    for include in includes:
        path = core_path.parent / include
        text = path.read_text()
        for name, (ports, body) in subcircuits(text, path).items():
            wires = loads.get(f"{name}_wires")
            if wires is None:
                raise WiringError(f"{loads_path}: no {name}_wires for the block in {path}")
            if [port.lower() for port in wires[0]] != [port.lower() for port in ports]:
                raise WiringError(f"{loads_path}: {name}_wires has ports {' '.join(wires[0])}, the block has {' '.join(ports)}")
            missing = nets(wires[1]) - nets(body) - {port.lower() for port in ports}
            if missing:
                raise WiringError(f"{loads_path}: {name}_wires loads {', '.join(sorted(missing))}, which {name} does not have")
            used.add(f"{name}_wires")
            output += [f"* {name}, from {shown(path)}", f".subckt {name} {' '.join(ports)}"]
            output += [line for line in body if line.strip()]
            output += ["* estimated wire loads", *[line for line in wires[1] if line.strip()], f".ends {name}", ""]

    # the core itself, without its includes
    core_text = re.sub(r"(?im)^\.include\s+\S+\n", "", core_path.read_text())
    output += [f"* {core_path.stem}, from {shown(core_path)}", core_text.strip(), ""]

    unused = set(loads) - used
    if unused:
        raise WiringError(f"{loads_path}: {', '.join(sorted(unused))} load no block of the core")
    return "\n".join(output)


def deck_lines(path, core, nested=False):
    """A bench deck with its includes made absolute, its own bench includes read in, and the core replaced.

    The kit's standard cells are left out, as the deck's heading includes them.
    """
    lines = Path(path).read_text().split("\n")
    if nested:
        lines = [line for line in lines[1:] if line.strip().lower() != ".end"]
    for line in lines:
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not match:
            yield line
            continue
        name = match[1].replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT))
        if name.endswith("lna60_core.spice"):
            yield f".include {core}"
        elif name.endswith("sg13g2_stdcell.spice"):
            continue
        elif name.startswith("benches/") and name.endswith(".sp"):
            yield from deck_lines(ROOT / name, core, nested=True)
        else:
            yield f".include {name if name.startswith('/') else ROOT / name}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="the netlist to write")
    parser.add_argument("--deck", help="a bench deck to write as OUTPUT, on the wired core")
    parser.add_argument("--header", help="the models and corner, included first")
    parser.add_argument("--kit-cells", help="the kit's standard-cell netlist")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = wired_core(ROOT / "ip/lna60_core.spice", ROOT / "ip/wire_loads.spice")
        heading = "* Generated by benches/wired_schematic.py from ip/lna60_core.spice and ip/wire_loads.spice\n"
        if not arguments.deck:
            output.write_text(heading + text)
            return
        core = output.with_name(output.stem + "_core.spice")
        core.write_text(heading + text)
        lines = list(deck_lines(arguments.deck, core))
        title = f"{lines[0]}, on the core's schematic with estimated wire loads"
        header = [f".include {arguments.header}"] if arguments.header else []
        header += [f".include {arguments.kit_cells}"] if arguments.kit_cells else []
        output.write_text("\n".join([title, *header, *lines[1:]]) + "\n")
    except (WiringError, OSError) as error:
        print(f"wired_schematic.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
