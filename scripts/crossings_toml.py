"""Writes a scratch configuration that includes the channel's and adds crossings of the ranges.

A crossing is named PROCESS_SUPPLY_TEMPERATURE_PASSIVES, for example ff_132_cold_wcs: process tt, ss
or ff; supply in centivolts (108, 120, 132); temperature cold (-30 C), room (27 C) or hot (70 C);
passives typ, bcs or wcs (rhigh, cmim and hbt together).
"""
import sys

TEMPERATURES = {"cold": -30, "room": 27, "hot": 70}


def corner(name):
    parts = name.split("_")
    if len(parts) != 4:
        raise ValueError(f"crossing {name!r}: expected PROCESS_SUPPLY_TEMP_PASSIVES")
    process, supply, temp, passives = parts
    if process not in ("tt", "ss", "ff"):
        raise ValueError(f"crossing {name!r}: process {process!r}")
    if temp not in TEMPERATURES:
        raise ValueError(f"crossing {name!r}: temperature {temp!r}")
    if passives not in ("typ", "bcs", "wcs"):
        raise ValueError(f"crossing {name!r}: passives {passives!r}")
    vdd = int(supply) / 100
    if not 1.08 <= vdd <= 1.32:
        raise ValueError(f"crossing {name!r}: supply {vdd} V outside 1.08 to 1.32 V")
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
             f"temp = {TEMPERATURES[temp]}"]
    if passives != "typ":
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    return "\n".join(lines)


def main(names):
    if not names:
        raise SystemExit("crossings_toml.py: no crossing named")
    print('include = "signoff/goatrim.toml"')
    for name in names:
        print(corner(name))


if __name__ == "__main__":
    main(sys.argv[1:])
