# Minimal LEF reader for the datasheets: per MACRO its class, size, symmetry and pins (direction, use,
# layers, antenna figures) from a cell LEF such as views/voltdom.lef.


def parse(path):
    """Return {macro name: {"class", "size": (w, h), "symmetry", "site", "pins": [pin dicts in file order]}}."""
    macros, m, pin, in_port = {}, None, None, False
    with open(path) as f:
        for raw in f:
            w = raw.split("#")[0].replace(";", " ").split()
            if not w:
                continue
            if w[0] == "MACRO":
                m = {"class": "", "size": None, "symmetry": "", "site": "", "pins": []}
                macros[w[1]] = m
            elif m is None:
                continue
            elif w[0] == "END" and len(w) > 1 and w[1] in macros and pin is None:
                m = None
            elif w[0] == "PIN":
                pin = {"name": w[1], "direction": "", "use": "", "layers": [], "antenna": []}
                m["pins"].append(pin)
            elif pin is not None:
                if w[0] == "END" and len(w) > 1 and w[1] == pin["name"]:
                    pin, in_port = None, False
                elif w[0] == "DIRECTION":
                    pin["direction"] = w[1]
                elif w[0] == "USE":
                    pin["use"] = w[1]
                elif w[0].startswith("ANTENNA"):
                    pin["antenna"].append("%s %s" % (w[0], w[1]))
                elif w[0] == "PORT":
                    in_port = True
                elif w[0] == "LAYER" and in_port and w[1] not in pin["layers"]:
                    pin["layers"].append(w[1])
            elif w[0] == "CLASS":
                m["class"] = " ".join(w[1:])
            elif w[0] == "SIZE":
                m["size"] = (float(w[1]), float(w[3]))
            elif w[0] == "SYMMETRY":
                m["symmetry"] = " ".join(w[1:])
            elif w[0] == "SITE":
                m["site"] = w[1]
    return macros
