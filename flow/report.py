"""Figures of the logic's routed layout: routing violations, slack at each corner and power."""

import json
import re
import sys
from pathlib import Path

WORK = Path(__file__).resolve().parents[1] / "build/flow"
LOGS = WORK / "logs/sky130hd/adc_logic/base"
CORNERS = WORK / "corners"


class Missing(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing; run make flow")
    return path.read_text()


def number(text, pattern, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"{where} holds {len(found)} lines matching {pattern!r}, not one")
    return float(found[0])


def figures():
    route = json.loads(read(LOGS / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in route:
        raise Missing(f"{LOGS / '5_2_route.json'} has no detailedroute__route__drc_errors")
    result = {"route_violations": int(route["detailedroute__route__drc_errors"])}

    # OpenSTA on the routed netlist, one corner a session, each with its own Liberty and SPEF
    for corner in ("slow", "fast"):
        log = CORNERS / f"{corner}.log"
        text = read(log)
        result[f"setup_slack_{corner}_ns"] = number(text, r"^worst slack max (\S+)$", log)
        result[f"hold_slack_{corner}_ns"] = number(text, r"^worst slack min (\S+)$", log)

    log = CORNERS / "typical.log"
    result["power_mw"] = 1e3 * number(read(log), r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", log)
    return result


def main():
    try:
        values = figures()
    except (Missing, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
