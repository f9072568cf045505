#!/usr/bin/env python3
"""VDS against VDSAT at each corner, from the run logs of the headroom bench."""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = ("0", "31", "63")


def corner_names(config):
    """Corners in the order of the configuration and its includes."""
    data = tomllib.loads((ROOT / config).read_text())
    names = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        names += corner_names(path)
    return names + [corner["name"] for corner in data.get("corner", [])]


def read_log(path):
    devices = {}
    nodes = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["headroom"] and len(fields) == 8:
            _, block, device, code, role, vds, vdss, vsat = fields
            entry = devices.setdefault((block, device), {"role": role})
            entry[code] = (float(vds), float(vdss), float(vsat))
        elif fields[:1] == ["nodes"] and len(fields) == 5:
            nodes[fields[1]] = tuple(float(field) for field in fields[2:])
    return devices, nodes


def main(config, runs):
    runs = ROOT / runs
    summary = []
    for corner in corner_names(config):
        log = runs / corner / "run.log"
        if not log.is_file():
            sys.exit(f"{log}: missing, so corner {corner} has no operating point")
        devices, nodes = read_log(log)
        if not devices:
            sys.exit(f"{log}: no operating point printed")
        print(f"corner {corner}: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63")
        worst = (float("inf"), "", "")
        worst_dac = float("inf")
        for (block, device), entry in devices.items():
            cells = []
            for code in CODES:
                vds, vdss, vsat = entry[code]
                cells.append(f"{vds * 1e3:6.0f} {vdss * 1e3:4.0f} {vsat * 1e3:6.1f}")
                if entry["role"] == "held" and vsat * 1e3 < worst[0]:
                    worst = (vsat * 1e3, device, code)
                if entry["role"] == "held" and block == "trimdac":
                    worst_dac = min(worst_dac, vsat * 1e3)
            mark = "" if entry["role"] == "held" else "  (switch, not held)"
            print(f"  {block:8s} {device:9s}" + " |".join(cells) + mark)
        for code in CODES:
            out_cm, tail, casc = nodes[code]
            print(f"  code {code:>2s}: output common mode {out_cm:.3f} V, tail {tail:.3f} V, "
                  f"cascode gate {casc:.3f} V")
        print(f"  smallest held margin {worst[0]:.1f} mV ({worst[1]}, code {worst[2]}), "
              f"DAC sources {worst_dac:.1f} mV")
        print()
        summary.append((corner, worst, worst_dac))
    if not summary:
        sys.exit(f"{runs}: no runs of the headroom bench")
    print("smallest held margin per corner, and that of the DAC sources")
    for corner, (margin, device, code), margin_dac in summary:
        print(f"  {corner:16s} {margin:6.1f} mV  {device}, code {code:2s}   DAC {margin_dac:6.1f} mV")
    smallest = min(margin for _, (margin, _, _), _ in summary)
    print(f"smallest held margin = {smallest:.1f} mV")
    return 0 if smallest >= 50 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
