"""Noise twins for the kit's poly resistors."""

import re
from pathlib import Path

import numpy as np

from olepad.enc import BOLTZMANN

POLY = ("res_xhigh_po", "res_high_po")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)\"?", re.IGNORECASE | re.MULTILINE)
TEST_CURRENT = 1e-9
CASE_BAND = (1e3, 1e4)


class TwinError(ValueError):
    pass


def joined(text):
    """Netlist lines with their continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def poly_instances(netlist_text):
    """Every instance of a kit poly resistor as (subcircuit, name, first node, second node, model, rest)."""
    found, cell = [], None
    for line in joined(netlist_text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower()
            continue
        if keyword.startswith(".ends"):
            cell = None
            continue
        if keyword[0] != "x":
            continue
        models = [index for index, field in enumerate(fields)
                  if field.lower().startswith("sky130_fd_pr__") and any(kind in field.lower() for kind in POLY)]
        if not models:
            continue
        index = models[0]
        if index < 3:
            raise TwinError(f"poly resistor {fields[0]} has too few nodes")
        found.append((cell, fields[0], fields[1], fields[2], fields[index],
                      " ".join(fields[index + 1:]).lower()))
    return found


def specs(instances):
    """Distinct (model, parameters) pairs, in the order first met."""
    seen = []
    for _, _, _, _, model, rest in instances:
        if (model.lower(), rest) not in seen:
            seen.append((model.lower(), rest))
    return seen


def model_files(header_path, depth=4):
    """Texts of the files that the header includes, followed down to depth."""
    texts, queue, seen = [], [(Path(header_path), 0)], set()
    while queue:
        path, level = queue.pop(0)
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        texts.append(text)
        if level < depth:
            queue += [((path.parent / name).resolve(), level + 1) for name in INCLUDE.findall(text)]
    return texts


def subcircuit(texts, name):
    """Body of a subcircuit from the model files, continuation lines joined."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for text in texts:
        match = pattern.search(text)
        if match:
            return joined(match.group(0))
    raise TwinError(f"no subcircuit {name} in the kit's model files")


def coefficients(texts, model):
    """The kit's tc1 and tc2 expressions and tnom of a poly resistor's voltage-dependent body.

    Returns None for a resistor whose body is a plain model resistor, which ngspice treats
    as a noisy resistor with its coefficients applied.
    """
    lines = subcircuit(texts, model)
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            inner = [field for field in fields if field.lower().startswith("sky130_fd_pr__res")]
            if inner:
                return coefficients(texts, inner[0])
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "rR" and "v(" in line.replace(" ", "").lower():
            body_model = fields[3]
            break
    else:
        return None
    for line in lines:
        if re.match(rf"\.model\s+{re.escape(body_model)}\s", line, re.IGNORECASE):
            values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
            try:
                return {"tc1": values["tc1"].strip("{}"), "tc2": values["tc2"].strip("{}"),
                        "tnom": float(values["tnom"])}
            except (KeyError, ValueError):
                raise TwinError(f"model {body_model} of {model} has no tc1, tc2 and tnom") from None
    raise TwinError(f"no model {body_model} in {model}")


def value_deck(header_path, pairs, tcs):
    """A deck that prints each resistor's value and its temperature coefficients at the corner."""
    lines = ["olepad poly resistor values", f".include {header_path}", ""]
    for index, (model, rest) in enumerate(pairs):
        lines += [f"xvalue{index} a{index} 0 0 {model} {rest}", f"ivalue{index} 0 a{index} dc {TEST_CURRENT:g}"]
        if tcs[index] is not None:
            lines += [f"vtca{index} tca{index} 0 {{{tcs[index]['tc1']}}}",
                      f"vtcb{index} tcb{index} 0 {{{tcs[index]['tc2']}}}"]
        lines.append("")
    return "\n".join(lines + [".control", "op", "print all", ".endc", ".end", ""])


def kit_value(simulated, tc, temperature):
    """The kit resistor's value at a temperature, its coefficients applied by hand."""
    if tc is None:
        return simulated
    step = temperature - tc["tnom"]
    return simulated * (1 + tc["tc1"] * step + tc["tc2"] * step ** 2)


def twin_lines(name, first, second, resistance):
    """A linear resistor's current noise mirrored across the kit resistor, with no conductance added."""
    tag = re.sub(r"\W", "_", name.lower())
    return [f"rtwin_{tag} twin_{tag} 0 {resistance:.6g}",
            f"vtwin_{tag} twin_{tag} 0 0",
            f"ftwin_{tag} {first} {second} vtwin_{tag} 1"]


def twinned_netlist(netlist_text, values):
    """The netlist with a twin after every poly resistor whose body ngspice leaves silent.

    values maps (model, parameters) to the twin's resistance, or None for a resistor that
    makes its own noise. Returns the text and the number of twins.
    """
    groups = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    out, added = [], 0
    for group in groups:
        out += group
        logical = " ".join([group[0]] + [line[1:] for line in group[1:]])
        instances = poly_instances(logical)
        if not instances:
            continue
        _, name, first, second, model, rest = instances[0]
        resistance = values[(model.lower(), rest)]
        if resistance is not None:
            out += twin_lines(name, first, second, resistance)
            added += 1
    return "\n".join(out) + "\n", added


def case_deck(header_path, model, rest, resistance):
    """One kit resistor driven by a test current alone, and a copy of it with its twin."""
    lines = ["olepad poly resistor noise twin case", f".include {header_path}", "",
             f"xbare bare 0 0 {model} {rest}", f"ibare 0 bare dc {TEST_CURRENT:g} ac 1",
             f"xtwinned twinned 0 0 {model} {rest}", f"itwinned 0 twinned dc {TEST_CURRENT:g} ac 1"]
    lines += twin_lines("case", "twinned", "0", resistance) + [""]
    control = [".control", "op", "print v(bare) v(twinned)", "set wr_singlescale", "set wr_vecnames"]
    # Each noise analysis makes a spectrum plot and then an integrated one
    for index, node in enumerate(("bare", "twinned")):
        control += [f"noise v({node}) i{node} dec 10 {CASE_BAND[0]:g} {CASE_BAND[1]:g}",
                    f"setplot noise{2 * index + 1}", f"wrdata {node}.txt onoise_spectrum"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def current_ratio(density, resistance_simulated, resistance_kit, temperature):
    """Current noise across a resistor, from its voltage density, against 4kT/R of the kit value."""
    density = np.asarray(density, dtype=float)
    if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise TwinError("noise density is empty, negative or not finite")
    if resistance_simulated <= 0 or resistance_kit <= 0:
        raise TwinError("a resistance is not positive")
    current = float(np.median(density ** 2)) / resistance_simulated ** 2
    return current / (4 * BOLTZMANN * (temperature + 273.15) / resistance_kit)


def worst_ratio(ratios):
    """The ratio farthest from 1."""
    ratios = list(ratios)
    if not ratios:
        raise TwinError("no ratio to judge")
    return max(ratios, key=lambda ratio: abs(np.log(ratio)) if ratio > 0 else np.inf)
