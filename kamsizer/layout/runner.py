import importlib
import json
import os
import sys

from kamsizer.errors import InputError
from kamsizer.layout import CELLS

REQUEST = "KAMSIZER_LAYOUT"   # JSON file written by 'kamsizer layout'


def main() -> int:
    with open(os.environ[REQUEST], encoding="utf-8") as stream:
        request = json.load(stream)
    try:
        if request["cell"] not in CELLS:
            raise InputError(f"layout {request['cell']}: no such cell")
        cell = importlib.import_module(f"kamsizer.layout.{request['cell']}")
        info = cell.build(request["netlist"], request["gds"], units=request["units"])
    except InputError as error:
        answer, code = {"error": str(error)}, 2
    else:
        width, height = info["size_um"]
        tracks = sum(len(channel) for channel in info["tracks"])
        answer = {"summary": f"{request['shown']}: {request['cell']}, {len(info['devices'])} devices in "
                             f"{info['units']} unit(s), {tracks} tracks, {width:g} x {height:g} um"}
        code = 0
    with open(request["answer"], "w", encoding="utf-8") as stream:
        json.dump(answer, stream)
    return code


if __name__ == "__main__":
    sys.exit(main())
