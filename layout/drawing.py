# Helpers that the block scripts share: place the kit's PCells, paint boxes, write Magic's
# commands, and print and picture the drawn block.

import atexit
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_TECH = PDK / "libs.tech/klayout"
sys.path += [str(KLAYOUT_TECH / "python"),
             str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

ROOT = Path(__file__).resolve().parent.parent

# The kit's PCell library writes each preprocessed module to the temporary folder
# under a fixed name, imports it and deletes it, so two drawings that start together
# (the planted faults are built side by side) delete each other's modules. Each
# drawing therefore gives the library a temporary folder of its own.
PRIVATE_TMP = ROOT / "build/tmp" / str(os.getpid())
PRIVATE_TMP.mkdir(parents=True, exist_ok=True)
atexit.register(shutil.rmtree, PRIVATE_TMP, True)
os.environ["TMPDIR"] = str(PRIVATE_TMP)
tempfile.tempdir = str(PRIVATE_TMP)

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

GDS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
       "m6": (126, 0), "poly": (5, 0), "mimcap": (36, 0), "activ": (1, 0), "psd": (14, 0),
       "nsd_block": (7, 21), "polyres": (128, 0), "extblock": (111, 0), "nwell": (31, 0)}

# Magic orientation names for KLayout's codes r0 r90 r180 r270 m0 m45 m90 m135
MAGIC_ORIENT = ["0", "270", "180", "90", "v", "90v", "h", "90h"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """A block drawn as kit PCells placed by name and boxes painted by Magic.

    devices maps a key to (PCell name, parameters); each key becomes one cell NAME_KEY.
    """

    def __init__(self, name, devices):
        self.name = name
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.instances = []
        self.paint = []
        self.labels = []

    # build the devices from the kit's PCells, one at a time
    def make_devices(self):
        library = db.Library.library_by_name("SG13_dev")
        for key, (pcell, values) in self.devices.items():
            declaration = library.layout().pcell_declaration(pcell)
            params = {p.name: p.default for p in declaration.get_parameters()}
            params.update(values)
            variant = self.layout.add_pcell_variant(library, declaration.id(), params)
            cell = self.layout.create_cell(f"{self.name}_{key}")
            cell.insert(db.CellInstArray(variant, db.Trans()))
            cell.flatten(True)
            self.cells[key] = cell
        self.layout.cleanup()

    def shapes(self, key, layer):
        index = self.layout.find_layer(*GDS[layer])
        region = db.Region(self.cells[key].begin_shapes_rec(index)).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()),
                      key=lambda b: (b.left, b.bottom))

    def bbox(self, key):
        return self.cells[key].dbbox()

    def place(self, key, x, y, code=0):
        trans = db.DTrans(code % 4, code >= 4, snap(x), snap(y))
        self.instances.append((key, trans))
        return trans

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.paint.append((layer, x1, y1, x2, y2))

    def local(self, trans, layer, x1, y1, x2, y2):
        b = db.DBox(x1, y1, x2, y2).transformed(trans)
        self.box(layer, b.left, b.bottom, b.right, b.top)

    def via(self, x1, y1, x2, y2, low, high):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for level in range(low, high + 1):
            self.box(f"m{level}", x1, y1, x2, y2)
        for level in range(low, high):
            inset = 0.35 if level == 5 else 0.1
            assert min(x2 - x1, y2 - y1) - 2 * inset >= (0.62 if level == 5 else 0.2)
            self.box(f"v{level}", x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def tie(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box("psd", x1, y1, x2, y2)
        self.box("m1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.box("psc", x1 + 0.22, y1 + 0.22, x2 - 0.22, y2 - 0.22)

    def label(self, text, layer, x1, y1, x2, y2, port=True):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.labels.append((text, layer, x1, y1, x2, y2, port))


def magic_script(drawing, devices_gds, out_gds):
    lines = ["gds readonly true", "gds rescale false", f"gds read {devices_gds}",
             f"load {drawing.name}", "units microns"]
    for key, trans in drawing.instances:
        lines.append(f"getcell {drawing.name}_{key} {MAGIC_ORIENT[trans.rot]} child 0 0 "
                     f"parent {trans.disp.x:.3f}um {trans.disp.y:.3f}um")
    for layer, x1, y1, x2, y2 in drawing.paint:
        lines.append(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
        lines.append(f"paint {layer}")
    for text, layer, x1, y1, x2, y2, port in drawing.labels:
        lines.append(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
        lines.append(f"label {text} c {layer}")
        if port:
            lines.append("port make")
    lines += ["select top cell", f"gds write {out_gds}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def region(drawing, layer, painted=()):
    """One GDS layer of the drawn block, from the devices and the painted boxes."""
    dbu = drawing.layout.dbu
    index = drawing.layout.find_layer(*GDS[layer])
    result = db.Region()
    for key, trans in drawing.instances:
        if index is not None:
            shapes = db.Region(drawing.cells[key].begin_shapes_rec(index))
            result += shapes.transformed(trans.to_itype(dbu))
    for name, x1, y1, x2, y2 in drawing.paint:
        if name == layer or name in painted:
            result.insert(db.DBox(x1, y1, x2, y2).to_itype(dbu))
    return result.merged()


def tie_distance(drawing, contacted):
    """Largest distance from N+ active outside a well to a substrate tie, by growing the ties.

    With contacted set, only the ties that the script paints count. Otherwise every P+ area does,
    the npn cells' own rings included, which carry no contact of their own.
    """
    activ = region(drawing, "activ", ("psd",))
    psd = region(drawing, "psd", ("psd",))
    n_plus = activ - psd - region(drawing, "nsd_block") - region(drawing, "nwell")
    ties = activ & psd - region(drawing, "nwell")
    if contacted:
        ties = db.Region()
        for name, x1, y1, x2, y2 in drawing.paint:
            if name == "psd":
                ties.insert(db.DBox(x1, y1, x2, y2).to_itype(drawing.layout.dbu))
    disk = db.Polygon([db.Point(round(1000 * math.cos(a * math.pi / 32)),
                                round(1000 * math.sin(a * math.pi / 32))) for a in range(64)])
    low, high = 0.0, 60.0
    while high - low > 0.05:
        reach = (low + high) / 2
        grown = ties.minkowski_sum(disk.transformed(db.ICplxTrans(reach)))
        low, high = (reach, high) if not (n_plus - grown).is_empty() else (low, reach)
    return high


def wide_space(drawing):
    """Smallest space beside a wide line over a long run, for each wide-line rule."""
    dbu = drawing.layout.dbu
    rules = [(layer, 0.3 if layer == "m1" else 0.39, 1.0, 0.22 if layer == "m1" else 0.24)
             for layer in ("m1", "m2", "m3", "m4", "m5")]
    rules += [(layer, 10.0, 10.0, 0.6) for layer in ("m1", "m2", "m3", "m4", "m5")]
    result = []
    for layer, width, run, need in rules:
        metal = region(drawing, layer)
        half = round(width / 2 / dbu) + 1
        wide = metal.sized(-half).sized(half) & metal
        found = None
        if not wide.is_empty():
            pairs_found = metal.space_check(round(2.0 / dbu), False, db.Metrics.Projection,
                                            None, round(run / dbu))
            for pair in sorted(pairs_found.each(), key=lambda p: p.distance()):
                probes = [db.Box(edge.bbox().center(), edge.bbox().center()).enlarged(1)
                          for edge in (pair.first, pair.second)]
                if any(not wide.interacting(db.Region(probe)).is_empty() for probe in probes):
                    found = pair.distance() * dbu
                    break
        result.append((layer, width, run, need, found))
    return result


def check_extblock(path):
    """Cover every rppd body with EXTBlock (111/0), which an rppd drawn by Magic lacks."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*GDS["polyres"]))).merged()
    block = layout.layer(*GDS["extblock"])
    missing = body - db.Region(top.begin_shapes_rec(block))
    if not missing.is_empty():
        top.shapes(block).insert(missing.sized(200))
        layout.write(str(path))
    return body.count(), missing.count(), top.dbbox()


def picture(path, image, width=560, height=860):
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(KLAYOUT_TECH / "tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 52) or layer.source_datatype not in (0,):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), width, height)


def finish(drawing, build, image, size=(560, 860)):
    """Write the devices, run Magic, mend EXTBlock, print the block's figures and picture it."""
    devices_gds = build / "devices.gds"
    drawing.layout.write(str(devices_gds))
    script = build / f"{drawing.name}.tcl"
    out_gds = build / f"{drawing.name}.gds"
    script.write_text(magic_script(drawing, devices_gds, out_gds))
    print(f"running Magic on {script.relative_to(ROOT)}")
    rc = PDK / "libs.tech/magic/ihp-sg13g2.magicrc"
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=build, stdout=log, stderr=subprocess.STDOUT, check=True)
    bodies, added, extent = check_extblock(out_gds)
    print(f"wrote {out_gds.relative_to(ROOT)} (EXTBlock added on {added} of {bodies} rppd bodies)")
    print(f"{drawing.name} {extent.width():.1f} x {extent.height():.1f} um "
          f"({extent.width() * extent.height():,.0f} um2)")
    print(f"largest distance from N+ active to a contacted substrate tie: "
          f"{tie_distance(drawing, True):.2f} um")
    print(f"largest distance from N+ active to any P+ area, npn rings included: "
          f"{tie_distance(drawing, False):.2f} um")
    print("smallest space beside a wide line (TopMetal2 is not drawn):")
    for layer, width, run, need, found in wide_space(drawing):
        text = "none closer than 2 um" if found is None else f"{found:.3f} um"
        print(f"  Metal{layer[1]} wider than {width} um, run over {run} um: {text} "
              f"(rule {need} um)")
    image.parent.mkdir(parents=True, exist_ok=True)
    picture(out_gds, image, *size)
    print(f"wrote {image.relative_to(ROOT)} ({image.stat().st_size // 1024} kB)")
    return out_gds
