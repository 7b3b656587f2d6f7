#==============================================================================
# antenna.py    Gate and diffusion areas on the macro's pins
#==============================================================================

import os

#------------------------------------------------------------------------------
# Areas from the schematic
#------------------------------------------------------------------------------
# Gate and diffusion areas on each pin's net, from the channel's schematic,
# which LVS holds the drawing to. The wire load estimates are not devices.

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def subcircuits(folder):
    """Every subcircuit of the SPICE files in folder: name -> (ports, lines)."""
    found = {}
    for path in sorted(os.listdir(folder)):
        if not path.endswith(".spice"):
            continue
        lines, name = [], None
        with open(os.path.join(folder, path)) as handle:
            for line in handle:
                line = line.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                elif line and not line.startswith("*"):
                    lines.append(line.strip())
        for line in lines:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                name, body = tokens[1], []
                found[name] = (tokens[2:], body)
            elif tokens[0].lower() == ".ends":
                name = None
            elif name is not None:
                body.append(tokens)
    return found


def antenna_areas(folder, cell, nets):
    """Gate area and diffusion area in um2 on each net of cell's ports."""
    library = subcircuits(folder)
    gate, diffusion = {net: 0.0 for net in nets}, {net: 0.0 for net in nets}

    def walk(name, binding):
        ports, body = library[name]
        for tokens in body:
            if not tokens[0].lower().startswith("x"):
                continue
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            terminals = [token for token in tokens[1:] if "=" not in token]
            model, terminals = terminals[-1], [binding.get(net, (name, net)) for net in terminals[:-1]]
            if model in MOS:
                drain, gate_net, source = terminals[:3]
                if "w" not in values or "l" not in values:
                    raise ValueError(f"{name}: {tokens[0]} has no w or l")
                if gate_net in gate:
                    gate[gate_net] += float(values["w"]) * float(values["l"])
                for net, area in ((drain, "ad"), (source, "as")):
                    if net in diffusion:
                        diffusion[net] += float(values.get(area, 0.0))
            elif model in library:
                walk(model, dict(zip(library[model][0], terminals)))
            elif not model.startswith("sky130_fd_pr__"):
                raise ValueError(f"{name}: {tokens[0]} instantiates {model}, which no file defines")

    walk(cell, {port: port for port in library[cell][0]})
    return gate, diffusion
