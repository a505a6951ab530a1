# ------------------------------------------------------------------------------------------
# merge.py: parallel fingers and resistor stripes of the extraction joined
# ------------------------------------------------------------------------------------------
# Run as python3 layout/merge.py NETLIST SCHEMATIC; NETLIST is rewritten in place

import sys

path, schematic = sys.argv[1:3]
lines = open(path).read().splitlines()
scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "k": 1e3}


def number(text):
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def params(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


# =========================== parse =========================================================
# Magic names no ports, so the schematic's subcircuit line stands in for its own
header = next(line for line in open(schematic) if line.lower().startswith(".subckt")).strip()
ports = set(header.split()[2:])
lines = [header if line.lower().startswith(".subckt") else
         ".ends" if line.lower().startswith(".ends") else line for line in lines]
transistors = {}
resistors = {}
others = []
for line in lines:
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        others.append(line)
        continue
    nets = [field for field in fields[1:] if "=" not in field]
    model = nets.pop()
    values = params(fields)
    if "fet" in model:
        # Drain and source are interchangeable: the lesser name goes first
        drain, gate, source, body = nets
        area = {key: number(values.get(key, "0")) for key in ("ad", "as", "pd", "ps")}
        if source < drain:
            drain, source = source, drain
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        key = (drain, gate, source, body, model, values["w"], values["l"])
        entry = transistors.setdefault(key, {"m": 0, "ad": 0, "as": 0, "pd": 0, "ps": 0})
        entry["m"] += int(number(values.get("m", values.get("M", "1"))))
        for name in ("ad", "as", "pd", "ps"):
            entry[name] += area[name]
    elif "res_high_po" in model:
        resistors[fields[0]] = [nets[0], nets[1], nets[2], model, number(values["l"])]
    else:
        others.append(line)

# Nets that a device other than a resistor touches stay, and so do ports
held = set(ports)
for key in transistors:
    held.update(key[:4])
for line in others:
    fields = line.split()
    if fields and fields[0][0] in "Xx":
        held.update(field for field in fields[1:] if "=" not in field)

# =========================== resistor stripes ==============================================
# A stripe link joins exactly two resistors of one model and body and nothing else
merged = True
while merged:
    merged = False
    ends = {}
    for name, (a, b, body, model, length) in resistors.items():
        for net in (a, b):
            ends.setdefault(net, []).append(name)
    for net, names in ends.items():
        if net in held or len(names) != 2:
            continue
        first, second = (resistors[name] for name in names)
        if first[2:4] != second[2:4]:
            continue
        far = [n for n in first[:2] if n != net] + [n for n in second[:2] if n != net]
        resistors[names[0]] = [far[0], far[1], first[2], first[3], first[4] + second[4]]
        del resistors[names[1]]
        merged = True
        break

# =========================== write =========================================================
# Capacitors on the links that went away are dropped: under a femtofarad each, on quiet nets
kept = set(held)
for a, b, body, model, length in resistors.values():
    kept.update((a, b, body))
out = []
dropped = 0.0
for line in others:
    fields = line.split()
    if fields and fields[0][0] in "Cc" and len(fields) >= 4:
        if any(net not in kept for net in fields[1:3]):
            dropped += number(fields[3])
            continue
    if line.lower().startswith(".ends"):
        # Each finger keeps its own width, as Magic extracted it, and m counts the fingers with
        # the areas shared out evenly. The kit scales mismatch by 1/sqrt(w l mult) and never by
        # ngspice's m, so mult = m gives the group the mismatch of its whole area.
        for index, (key, entry) in enumerate(sorted(transistors.items())):
            drain, gate, source, body, model, width, length = key
            m = entry["m"]
            area = " ".join(f"{name}={entry[name] / m:.6g}" for name in ("ad", "as", "pd", "ps"))
            out.append(f"XM{index} {drain} {gate} {source} {body} {model} {area} "
                       f"w={width} l={length} m={m} mult={m}")
        for name, (a, b, body, model, length) in sorted(resistors.items()):
            out.append(f"{name} {a} {b} {body} {model} l={length:.3f}")
    out.append(line)
open(path, "w").write("\n".join(out) + "\n")
print(f"{len(transistors)} transistors, {len(resistors)} resistors, "
      f"{dropped * 1e15:.1f} fF of link capacitance dropped")
