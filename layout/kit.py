import os
import re
from pathlib import Path


def klayout_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"


def layers(lyp=None):
    """Layer and datatype of every 'Name.purpose' in the kit's layer properties."""
    lyp = Path(lyp) if lyp else klayout_tech() / "tech" / "sg13g2.lyp"
    entries = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", lyp.read_text())
    table = {name: (int(layer), int(datatype)) for name, layer, datatype in entries}
    if "Metal1.drawing" not in table:
        raise SystemExit(f"no Metal1 in {lyp}")
    return table
