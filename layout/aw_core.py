# ------------------------------------------------------------------------------------------
# aw_core.py: draws the core in Magic, checks, pictures it
# ------------------------------------------------------------------------------------------
"""make layout: Magic on layout/aw_core.tcl into build/layout/aw_core.gds; --png FILE draws
the GDS with KLayout's Python module ($PYTHON_EXE), in the kit's layer colours."""

import argparse
import os
import re
import subprocess
import sys
import struct
import time
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_magic(gds: Path) -> float:
    """Draw the core; return the seconds Magic took."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout: PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    log = gds.with_suffix(".magic.log")
    start = time.monotonic()
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/aw_core.tcl"],
                       input="quit -noprompt\n", text=True, stdout=out, stderr=subprocess.STDOUT,
                       cwd=ROOT, env=dict(os.environ, AW_GDS=str(gds)), check=False)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    bad = re.findall(r"^(Error parsing.*)$", text, re.M)
    if bad or "AW_WROTE" not in text or not gds.exists():
        sys.exit("layout: Magic failed (see %s):\n  %s" % (log.relative_to(ROOT), "\n  ".join(bad)))
    box = re.search(r"^AW_BBOX (\S+) (\S+) (\S+) (\S+)", text, re.M)
    x1, y1, x2, y2 = map(float, box.groups())
    print("layout: wrote %s, %.1f um x %.1f um, in %.0f s" % (gds.relative_to(ROOT), x2 - x1, y2 - y1, seconds))
    return seconds


def draw_png(gds: Path, png: Path, width: int = 1400) -> None:
    """A picture of the GDS through KLayout, with the kit's layer properties."""
    python = os.environ.get("PYTHON_EXE", "python3")
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    script = r"""
import sys
import klayout.lay as lay
gds, png, lyp, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
"""
    subprocess.run([python, "-c", script, str(gds), str(png), str(lyp), str(width)], check=True)
    tag_png(png, "Software", "layout/aw_core.py (KLayout view of build/layout/aw_core.gds, "
                             "drawn by layout/aw_core.tcl)")
    print("layout: drew %s (%d kB)" % (png.relative_to(ROOT), png.stat().st_size // 1024))


def tag_png(png: Path, key: str, text: str) -> None:
    """Add a tEXt chunk after the header, so that the picture names its generator."""
    data = png.read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4  # signature, then the IHDR chunk
    png.write_bytes(data[:end] + chunk + data[end:])


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/aw_core.gds")
    parser.add_argument("--png", help="also draw the layout to this PNG")
    parser.add_argument("--png-width", type=int, default=1400)
    args = parser.parse_args()
    gds = (ROOT / args.gds).resolve()
    run_magic(gds)
    if args.png:
        draw_png(gds, (ROOT / args.png).resolve(), args.png_width)


if __name__ == "__main__":
    main()
