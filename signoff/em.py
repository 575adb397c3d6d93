"""3-D FEM field solve of an on-chip transformer with emerge (half-symmetry model).

    .venv-em/bin/python -m signoff.em GEOM.json OUT.json [--freqs 21e9,...] [--threads 3]

GEOM.json (written by deltatank.coil --em-geometry): {"gds", "cell", "hash", "layers":
{name: [layer, datatype]}, "sheet": {name: ohm/sq} (optional), "symmetry_x0": bool,
"ports": [{"name", "layer", "box": [x1, y1, x2, y2]}, ...]} in um, coil centre at the origin.
Each port box is a 1 um gap at x in [-0.5, 0.5] in a metal bridge on that port's layer.

The model (all numbers from the kit's ITF, $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/
sg13g2_typ.itf, stacked bottom-up: a dielectric starts where the one below ends, a conductor
sits on the dielectric below it and is embedded in the ones above):
- silicon substrate below z = 0: eps_r 11.9, 50 ohm*cm (sigma 2 S/m), --si-thick um deep;
- the ITF dielectrics are merged into slabs of series (thickness-weighted harmonic) eps_r:
  a layer thinner than 1 um always joins its neighbours, a thicker one starts a new slab
  only if its eps_r differs by > 10 % (sg13g2_typ: one slab 0..15.03 um, eps_r 4.20; the
  series eps_r from the silicon up to TopMetal1 is 4.23, up to TopMetal2 4.18); air above;
- metals of ITF THICKNESS >= 1 um (TopMetal1/2) are 3-D bodies, not meshed inside, with a
  surface impedance from sigma = 1/(RPSQ*THICKNESS) times the finite-thickness factor
  coth(gamma*t/2) on every face: each face carries the current of the half thickness next to
  it (the two faces of a plate of thickness t in parallel give gamma/(2 sigma) coth(gamma t/2),
  the sheet impedance of the plate, as for the sheets below), which is the plain
  (1+j)/(sigma*delta) when t >> delta.  (Up to issue 15 d was A/P of a typical w x t
  cross-section, which made a strip's DC resistance RPSQ/w but moved L ~0.5 % at 21 GHz and
  1-1.5 % at 10 GHz; at 21 GHz, t/2 = 2.4 delta in TopMetal2, the faces' coth is within
  2 % of 1 and the DC limit does not matter);
- thinner layers (Metal1..5, GatPoly, Activ) are resistive sheets (no thickness) with
  Z = gamma/(2 sigma) coth(gamma t/2) (-> the sheet resistance when t << skin depth):
  Metal1.. at their ITF mid-height, Activ (a diffusion) on the silicon surface z = 0, where
  it touches the substrate; "sheet" in GEOM.json overrides the ITF RPSQ;
- a VIA layer (TopVia2) is a block from the top of its FROM to the bottom of its TO
  conductor; each via array is merged into one block (closing by 0.6 um), its conductivity
  set so the block has the conductance of its N vias in parallel (ITF RPV);
- the outer walls are PEC; with symmetry_x0 the model keeps x <= 0 and the wall at x = 0 is
  the odd (differential) symmetry plane; each port is a lumped port (50 ohm reference, current
  along +x) on a horizontal sheet at the mid-height of its metal, filling the half gap
  x in [-0.5, 0]: it sees half the differential voltage, so Z_full = 2 * Z_half.
emerge by default caps each |S_ij| at 1 and rescales S columns to unit power; both are turned
off here (settings mw_cap_sp_single, mw_cap_sp_col) since for a near-lossless coil they
destroy R and Q.
"""
from __future__ import annotations

import argparse
import cmath
import json
import math
import os
import re
import sys
import tempfile
import time

# stdlib only, so it imports in .venv-em too (run from the repository, as `make em` does)
from deltatank import kit

UM = 1e-6
MU0 = 4e-7 * math.pi
ITF_REL = kit.ITF_REL
SI_EPS, SI_RHO_OHMCM = 11.9, 50.0          # substrate: eps_r, resistivity [ohm*cm]
THICK_MIN = 1.0                             # um: thicker ITF conductors are 3-D bodies
VIA_CLOSE = 0.6                             # um: closing distance that merges a via array
PORT_GAP = 1.0                              # um: full port gap width along x


class InputError(Exception):
    pass


class TooBig(Exception):
    """The mesh has more tetrahedra (outside conductors) than --max-tets allows."""


# ---------------------------------------------------------------------------- ITF
def read_itf(path: str) -> dict:
    """Parse the ITF into {"diel": [(name, zb, zt, er)], "cond": {name: dict}, "via": {...}}
    with z in um, stacked bottom-up."""
    items, vias = [], {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise InputError(f"cannot read the ITF {path}: {e.strerror}")
    for line in lines:
        line = line.split("$", 1)[0]
        m = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}", line)
        if not m:
            continue
        kv = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", m.group(3)))
        if m.group(1) == "VIA":
            vias[m.group(2)] = {"from": kv["FROM"], "to": kv["TO"],
                                "area": float(kv["AREA"]), "rpv": float(kv["RPV"])}
        else:
            items.append((m.group(1), m.group(2), kv))
    if not items:
        raise InputError(f"no DIELECTRIC/CONDUCTOR lines in {path}")
    z, diel, cond = 0.0, [], {}
    for kind, name, kv in reversed(items):           # the ITF lists the stack top-down
        t = float(kv["THICKNESS"])
        if kind == "DIELECTRIC":
            diel.append((name, z, z + t, float(kv["ER"])))
            z += t
        else:
            cond[name] = {"zb": z, "zt": z + t, "t": t, "rpsq": float(kv["RPSQ"]),
                          "diffusion": kv.get("LAYER_TYPE") == "DIFFUSION"}
    for name, v in vias.items():
        if v["from"] in cond and v["to"] in cond:
            v["zb"], v["zt"] = cond[v["from"]]["zt"], cond[v["to"]]["zb"]
    top = z                                       # stack top: below the ITF's own air layer(s)
    for _, zb, zt, er in reversed(diel):
        if er > 1.0:
            break
        top = zb
    return {"diel": diel, "cond": cond, "via": vias, "top": top, "path": path}


def merge_slabs(itf: dict, thin: float = 1.0, tol: float = 0.10) -> list:
    """Group the ITF dielectrics below the stack top into slabs [(zb, zt)]: a layer thinner
    than `thin` um always joins its group, a thicker one starts a new slab only if its eps_r
    differs from the group's series eps_r by more than `tol`."""
    groups = []
    for _, zb, zt, er in itf["diel"]:
        if zb >= itf["top"] - 1e-9:
            break
        if groups:
            g0, _ = groups[-1]
            ge = eps_series(itf, g0, zb)
            if zt - zb < thin or abs(er / ge - 1) <= tol:
                groups[-1] = (g0, zt)
                continue
        groups.append((zb, zt))
    return groups


def eps_series(itf: dict, z0: float, z1: float) -> float:
    """Series (vertical-field) eps_r of the ITF dielectrics between z0 and z1 (air above)."""
    acc, tot = 0.0, 0.0
    for _, zb, zt, er in itf["diel"]:
        ov = min(z1, zt) - max(z0, zb)
        if ov > 1e-9:
            acc += ov / er
            tot += ov
    if z1 - z0 - tot > 1e-9:
        acc += (z1 - z0 - tot) / 1.0
    return (z1 - z0) / acc


def sheet_z(sigma: float, t: float):
    """Sheet impedance function f -> Z [ohm/sq] of a conductive layer of thickness t [m]
    with the field on both sides: gamma/(2 sigma) coth(gamma t/2), gamma = (1+j)/delta."""
    def Z(f):
        g = (1 + 1j) * math.sqrt(math.pi * f * MU0 * sigma)
        return g / (2 * sigma) / cmath.tanh(g * t / 2)
    return Z


# ---------------------------------------------------------------------------- input
def load_geom(path: str) -> dict:
    try:
        g = json.load(open(path))
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    except ValueError as e:
        raise InputError(f"{path} is not JSON: {e}")
    if not isinstance(g, dict):
        raise InputError(f"{path}: top level must be an object")
    for k in ("gds", "cell", "hash", "layers", "ports"):
        if k not in g:
            raise InputError(f"{path}: missing key '{k}'")
    if not isinstance(g["layers"], dict) or not g["layers"]:
        raise InputError(f"{path}: 'layers' must be a non-empty object name -> [layer, datatype]")
    for n, ld in g["layers"].items():
        if not (isinstance(ld, list) and len(ld) == 2 and all(isinstance(v, int) for v in ld)):
            raise InputError(f"{path}: layer '{n}' must be [layer, datatype] integers")
    sheet = g.get("sheet", {}) or {}
    if not isinstance(sheet, dict) or not all(
            isinstance(v, (int, float)) and v > 0 for v in sheet.values()):
        raise InputError(f"{path}: 'sheet' must map layer names to ohm/sq > 0")
    ports = g["ports"]
    if not isinstance(ports, list) or not (1 <= len(ports) <= 4):
        raise InputError(f"{path}: 'ports' must be a list of 1..4 ports")
    names = set()
    for p in ports:
        if not isinstance(p, dict) or not {"name", "layer", "box"} <= set(p):
            raise InputError(f"{path}: each port needs name, layer, box")
        if p["name"] in names:
            raise InputError(f"{path}: duplicate port name {p['name']}")
        names.add(p["name"])
        if p["layer"] not in g["layers"]:
            raise InputError(f"{path}: port {p['name']} layer {p['layer']} not in 'layers'")
        b = p["box"]
        if not (isinstance(b, list) and len(b) == 4 and all(isinstance(v, (int, float)) for v in b)):
            raise InputError(f"{path}: port {p['name']} box must be [x1, y1, x2, y2]")
        if abs(b[0] + PORT_GAP / 2) > 1e-6 or abs(b[2] - PORT_GAP / 2) > 1e-6 or not b[3] > b[1]:
            raise InputError(f"{path}: port {p['name']} box must span x = -0.5..0.5 with y2 > y1")
    g["sheet"] = sheet
    g["symmetry_x0"] = bool(g.get("symmetry_x0", True))
    if not os.path.isfile(g["gds"]):
        raise InputError(f"GDS {g['gds']} not found")
    return g


def read_shapes(g: dict, itf: dict, half: bool) -> dict:
    """Polygons per layer in um: {name: [(hull, [holes])]} (x <= 0 if half), plus via counts."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise InputError("klayout.db is not importable in this venv (pip install klayout==0.30.12)")
    ly = kdb.Layout()
    try:
        ly.read(g["gds"])
    except RuntimeError as e:
        raise InputError(f"cannot read GDS {g['gds']}: {str(e).splitlines()[0]}")
    cell = ly.cell(g["cell"])
    if cell is None:
        raise InputError(f"cell {g['cell']} not in {g['gds']}")
    dbu = ly.dbu
    out, regions = {}, {}
    for name, (ln, dt) in g["layers"].items():
        if name not in itf["cond"] and name not in itf["via"]:
            raise InputError(f"layer {name} is neither a CONDUCTOR nor a VIA of the ITF")
        li = ly.find_layer(ln, dt)
        reg = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()
        regions[name] = reg
    bbox = kdb.Box()
    for reg in regions.values():
        bbox += reg.bbox()
    if bbox.empty():
        raise InputError("no shapes on any of the given layers")
    if g["symmetry_x0"]:
        mir = kdb.Trans(kdb.Trans.M90)
        for name, reg in regions.items():
            if not (reg ^ reg.transformed(mir)).sized(-1).is_empty():
                raise InputError(f"layer {name} is not mirror-symmetric about x = 0 "
                                 "(set symmetry_x0 false for a full model)")
    clip = kdb.Region(kdb.Box(bbox.left - 10, bbox.bottom - 10, 0, bbox.top + 10))
    for name, reg in regions.items():
        nvia, w_typ = [], None
        if name in itf["via"] and not reg.is_empty():
            d = int(round(VIA_CLOSE / dbu))
            cuts = reg
            reg = reg.sized(d).merged().sized(-d)          # one block per via array
            if half:
                reg = reg & clip
            a_via = itf["via"][name]["area"]
            nvia = [(cuts & kdb.Region(p)).area() * dbu * dbu / a_via for p in reg.each()]
        else:
            p_um = sum(e.length() for e in reg.edges()) * dbu
            w_typ = 2 * reg.area() * dbu * dbu / p_um if p_um > 0 else 0.0
            if half:
                reg = reg & clip
        shapes = []
        for p in reg.each():
            hull = [(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hull()]
            holes = [[(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hole(h)] for h in range(p.holes())]
            shapes.append((hull, holes))
        out[name] = {"shapes": shapes, "nvia": nvia, "region": reg,
                     "w_typ": w_typ}
    b = bbox.to_dtype(dbu)
    return {"layers": out, "bbox": (b.left, b.bottom, b.right, b.top)}


# ---------------------------------------------------------------------------- model
def build_and_solve(g: dict, itf: dict, geo: dict, a) -> dict:
    os.environ["EMERGE_BASE_PATH"] = a.workdir
    os.environ.setdefault("EMERGE_STD_LOGLEVEL", "INFO" if a.verbose else "WARNING")
    import numpy as np
    import gmsh
    err = os.dup(2)                  # VTK (pulled in by emerge's viewer) warns about a
    try:                             # missing X display on import: keep stderr clean
        if not a.verbose:
            nul = os.open(os.devnull, os.O_WRONLY)
            os.dup2(nul, 2)
            os.close(nul)
        import emerge as em
        model = em.Simulation("xfmr_em", loglevel="INFO" if a.verbose else "WARNING")
    finally:
        os.dup2(err, 2)
        os.close(err)
    from emerge._emerge.geometry import GeoVolume, GeoSurface
    from emerge._emerge.selection import FaceSelection

    half = g["symmetry_x0"]
    occ = gmsh.model.occ
    st = model.settings
    st.mw_cap_sp_single = False      # default True: |S_ij| clipped to 1
    st.mw_cap_sp_col = False         # default True: S columns rescaled to unit power
    st.mw_recip_sp = False           # keep Z12 and Z21 as solved (reported separately)
    model.mw.set_basis_space(a.order)

    x1, y1, x2, y2 = geo["bbox"]
    ext = max(abs(x1), abs(x2))
    size = max(x2 - x1, y2 - y1)
    a.margin = a.margin if a.margin is not None else max(150.0, 1.5 * size)
    a.air = a.air if a.air is not None else max(150.0, 1.5 * size)
    X0, X1 = -(ext + a.margin), (0.0 if half else ext + a.margin)
    Y0, Y1 = y1 - a.margin, y2 + a.margin
    Ztop = itf["top"] + a.air
    Zbot = -a.si_thick
    scale = a.mesh

    # -- which layers are 3-D bodies, vias, resistive sheets
    used = geo["layers"]
    sheets, thick, vias = [], [], []
    for name, L in used.items():
        if not L["shapes"]:
            continue
        if name in itf["via"]:
            vias.append(name)
            continue
        c = itf["cond"][name]
        if c["t"] >= THICK_MIN and not c["diffusion"]:
            thick.append(name)
        else:
            z = 0.0 if c["diffusion"] else (c["zb"] + c["zt"]) / 2
            sheets.append((name, z))
    for p in g["ports"]:
        if p["layer"] not in thick:
            raise InputError(f"port {p['name']}: layer {p['layer']} has no shapes or is not a "
                             f"thick metal (ITF THICKNESS >= {THICK_MIN} um)")

    def box(xa, ya, za, xb, yb, zb):
        return occ.addBox(xa * UM, ya * UM, za * UM, (xb - xa) * UM, (yb - ya) * UM, (zb - za) * UM)

    def face(hull, holes, z):
        loops = []
        for ring in [hull] + holes:
            pts = [occ.addPoint(x * UM, y * UM, z * UM) for x, y in ring]
            lines = [occ.addLine(pts[i], pts[(i + 1) % len(pts)]) for i in range(len(pts))]
            loops.append(occ.addCurveLoop(lines))
        return occ.addPlaneSurface(loops)

    # -- dielectric slabs and substrate (priority 10, the default)
    slabs = []
    si = GeoVolume(box(X0, Y0, Zbot, X1, Y1, 0.0), name="silicon").set_material(
        em.Material(er=SI_EPS, cond=100.0 / SI_RHO_OHMCM, name="Si"))
    slab_desc = [{"name": "silicon", "z_um": [Zbot, 0.0], "eps_r": SI_EPS}]
    groups = merge_slabs(itf) + [(itf["top"], Ztop)]
    for za, zb in groups:
        er = eps_series(itf, za, zb)
        v = GeoVolume(box(X0, Y0, za, X1, Y1, zb), name=f"diel_{za:.2f}").set_material(
            em.Material(er=er, name=f"diel_{za:.2f}"))
        slabs.append(v)
        slab_desc.append({"name": v.name, "z_um": [round(za, 4), round(zb, 4)],
                          "eps_r": round(er, 4)})

    # -- thick metals and vias (priority 20)
    metal_vols, metal_info, si_desc = [], [], []
    for name in thick:
        c = itf["cond"][name]
        sigma = 1.0 / (c["rpsq"] * c["t"] * UM)
        mat = em.Material(er=1.0, cond=sigma, name=name)
        tags = []
        for hull, holes in used[name]["shapes"]:
            s = face(hull, holes, c["zb"])
            out = occ.extrude([(2, s)], 0, 0, c["t"] * UM)
            tags += [t for d, t in out if d == 3]
        v = GeoVolume(tags, name=name).set_material(mat).prio_set(20)
        metal_vols.append(v)
        metal_info.append((name, v, mat, c["t"]))
    via_desc = []
    for name in vias:
        vi = itf["via"][name]
        if "zb" not in vi:
            raise InputError(f"via {name}: FROM/TO conductors not in the ITF")
        h = vi["zt"] - vi["zb"]
        for (hull, holes), n in zip(used[name]["shapes"], used[name]["nvia"]):
            area = abs(sum(hull[i][0] * hull[i - 1][1] - hull[i - 1][0] * hull[i][1]
                           for i in range(len(hull)))) / 2
            sigma = n * h * UM / (vi["rpv"] * area * UM * UM)
            s = face(hull, holes, vi["zb"])
            out = occ.extrude([(2, s)], 0, 0, h * UM)
            v = GeoVolume([t for d, t in out if d == 3], name=f"{name}_blk").set_material(
                em.Material(er=1.0, cond=sigma, name=f"{name}_blk")).prio_set(20)
            metal_vols.append(v)
            via_desc.append({"layer": name, "n_vias": round(n, 2), "area_um2": round(area, 3),
                             "sigma_S_per_m": round(sigma, 1)})

    # -- resistive sheets (2-D, no material: the sheet impedance is a LumpedElement BC)
    sheet_objs, sheet_desc = [], []
    for name, z in sheets:
        c = itf["cond"][name]
        rs = float(g["sheet"].get(name, c["rpsq"]))
        tags = [face(h, ho, z) for h, ho in used[name]["shapes"]]
        sobj = GeoSurface(tags, name=f"{name}_sheet")
        sheet_objs.append((name, sobj, rs, c["t"]))
        sheet_desc.append({"layer": name, "z_um": z, "ohm_per_sq": rs, "t_um": c["t"]})

    # -- ports: horizontal sheet in the gap at the metal's mid-height
    port_objs = []
    for p in g["ports"]:
        c = itf["cond"][p["layer"]]
        zm = (c["zb"] + c["zt"]) / 2
        bx = p["box"]
        xa, xb = bx[0], (0.0 if half else bx[2])
        tag = occ.addRectangle(xa * UM, bx[1] * UM, zm * UM, (xb - xa) * UM, (bx[3] - bx[1]) * UM)
        port_objs.append((p, GeoSurface([tag], name=f"port_{p['name']}"), xb - xa, bx[3] - bx[1]))

    model.mw.set_frequency(list(a.freqs))
    t0 = time.time()
    model.commit_geometry()

    # -- mesh sizes (um * scale)
    ms = model.mesher
    hm, hfar = a.hmetal * scale, a.hfar * scale
    for v in metal_vols:
        ms.set_boundary_size(v, hm * UM, growth_rate=a.growth, max_size=hfar * UM)
    for _, sobj, _, _ in sheet_objs:
        ms.set_face_size(sobj, a.hsheet * scale * UM)
    for v in slabs:
        ms.set_domain_size(v, hfar * UM)
    ms.set_domain_size(si, a.hsi * scale * UM)
    model.generate_mesh()
    t_mesh = time.time() - t0
    ntets = int(model.mesh.n_tets)
    ncond = sum(len(gmsh.model.mesh.getElements(3, t)[1][0]) for v in metal_vols for t in v.tags
                if gmsh.model.mesh.getElements(3, t)[1])
    neff = ntets - ncond          # conductor interiors are not solved for
    if a.mesh_only:
        print(f"em: mesh only: {ntets} tets, {neff} outside conductors, scale {scale:g}")
        sys.exit(0)
    if neff > a.max_tets:
        raise TooBig(neff)

    # -- boundary conditions: surface impedance with the finite-thickness factor coth(gamma d)
    #    on every face of a thick metal, d = t/2 (each face carries its half of the
    #    thickness); faces on the outer PEC walls (x = 0 plane) stay PEC
    exterior = set(ms.domain_boundary_face_tags)
    for name, v, mat, t in metal_info:
        w = used[name]["w_typ"]
        d = t / 2
        faces = [tag for tag in v.boundary().tags if tag not in exterior]
        if faces:
            model.mw.bc.SurfaceImpedance(FaceSelection(faces), material=mat, thickness=d * UM)
        si_desc.append({"layer": name, "w_typ_um": round(w, 3), "d_eff_um": round(d, 4)})
    for name, sobj, rs, t in sheet_objs:
        sigma = 1.0 / (rs * t * UM)
        model.mw.bc.LumpedElement(sobj, impedance_function=sheet_z(sigma, t * UM),
                                  width=1.0, height=1.0)
    for i, (p, pobj, hx, wy) in enumerate(port_objs, start=1):
        model.mw.bc.LumpedPort(pobj, i, width=wy * UM, height=hx * UM,
                               direction=em.XAX, Z0=a.z0)

    t1 = time.time()
    data = model.mw.run_sweep(parallel=False, frequency_groups=1)   # one matrix in memory at a time
    t_solve = time.time() - t1
    grid = data.scalar.grid
    freqs = np.atleast_1d(np.asarray(grid.freq, dtype=float)).ravel()
    Sp = np.asarray(grid.Sp).reshape(len(freqs), len(port_objs), len(port_objs))
    n = len(port_objs)
    k = 2.0 if half else 1.0
    rows = []
    for fi, f in enumerate(freqs):
        S = Sp[fi]
        I = np.eye(n)
        Zh = a.z0 * (I + S) @ np.linalg.inv(I - S)
        Z = k * Zh
        rows.append((float(f), Z, S))
    info = {
        "tets": ntets, "tets_solved": neff, "margin": a.margin, "air": a.air,
        "dofs": int(getattr(model.mw.basis, "n_field", 0) or 0),
        "t_mesh_s": round(t_mesh, 1), "t_solve_s": round(t_solve, 1),
        "slabs": slab_desc, "vias": via_desc, "surface_impedance": si_desc, "sheets": sheet_desc,
        "domain_um": {"x": [X0, X1], "y": [Y0, Y1], "z": [Zbot, Ztop]},
        "thick": [{"layer": nm, "z_um": [itf["cond"][nm]["zb"], itf["cond"][nm]["zt"]],
                   "sigma_S_per_m": round(1.0 / (itf["cond"][nm]["rpsq"] * itf["cond"][nm]["t"] * UM), 1)}
                  for nm in thick],
        "settings": {k2: getattr(st, k2) for k2 in
                     ("mw_cap_sp_single", "mw_cap_sp_col", "mw_recip_sp", "mw_3d_surfimplim",
                      "mw_3d_peclim")},
        "emerge_version": em.__version__,
    }
    return {"rows": rows, "info": info}


def _check_port_gap(reg, bx, half):
    """The port box must be a gap (no metal) with metal abutting it at x = -0.5 (and +0.5)."""
    import klayout.db as kdb
    dbu = 0.001

    def area(x1, y1, x2, y2):
        r = kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(dbu))
        return (reg & r).area() * dbu * dbu, r.area() * dbu * dbu
    ya, yb = bx[1] + 0.01, bx[3] - 0.01
    if area(bx[0] + 0.01, ya, (0.0 if half else bx[2]) - 0.01, yb)[0] > 0:
        raise InputError(f"port box {bx}: metal inside the gap")
    sides = [bx[0] - 0.05] + ([] if half else [bx[2]])
    for xs in sides:
        got, full = area(xs, ya, xs + 0.05, yb)
        if got < 0.99 * full:
            raise InputError(f"port box {bx}: no metal bridge abutting the gap over its full y range")


# ---------------------------------------------------------------------------- main
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"em: error: {message}", file=sys.stderr)
        sys.exit(2)


def parse(argv):
    ap = _Parser(prog="python -m signoff.em", description=__doc__.split("\n\n")[0])
    ap.add_argument("geom")
    ap.add_argument("out")
    ap.add_argument("--freqs", default="21e9", help="comma list in Hz (default 21e9)")
    ap.add_argument("--threads", type=int, default=3, help="solver/assembly threads (default 3)")
    ap.add_argument("--mesh", type=float, default=1.0, help="scale of all mesh sizes (<1 = finer)")
    ap.add_argument("--hmetal", type=float, default=2.0, help="um, size on thick-metal faces")
    ap.add_argument("--hsheet", type=float, default=2.0, help="um, size on resistive sheets")
    ap.add_argument("--hfar", type=float, default=30.0, help="um, largest size in the dielectrics")
    ap.add_argument("--hsi", type=float, default=40.0, help="um, largest size in the silicon")
    ap.add_argument("--growth", type=float, default=2.0, help="mesh growth rate away from metal")
    ap.add_argument("--margin", type=float, default=None,
                    help="um, lateral space around the layout (default max(150, 1.5 x layout size))")
    ap.add_argument("--air", type=float, default=None,
                    help="um, air above the ITF stack (default as --margin)")
    ap.add_argument("--si-thick", type=float, default=300.0, help="um, substrate thickness (PEC below)")
    ap.add_argument("--order", type=int, default=2, choices=(1, 2), help="Nedelec element order")
    ap.add_argument("--z0", type=float, default=50.0, help="port reference impedance [ohm]")
    ap.add_argument("--max-tets", type=int, default=58000,
                    help="memory guard on tetrahedra outside conductors: ~0.19 GB per 1000, "
                         "default 58000 (~11 GB)")
    ap.add_argument("--coarsen-steps", type=int, default=5,
                    help="if the mesh is over --max-tets, re-run with --mesh x1.15, at most this often")
    ap.add_argument("--mesh-only", action="store_true", help="mesh, print the size, stop")
    ap.add_argument("--mesh-requested", type=float, default=None, help=argparse.SUPPRESS)
    ap.add_argument("--verbose", action="store_true")
    a = ap.parse_args(argv)
    if a.mesh_requested is None:
        a.mesh_requested = a.mesh
    try:
        a.freqs = [float(s) for s in a.freqs.split(",") if s.strip()]
    except ValueError:
        ap.error(f"--freqs: not a comma list of numbers: {a.freqs}")
    if not a.freqs or min(a.freqs) < 1e8 or max(a.freqs) > 2e11:
        ap.error("--freqs must lie in 0.1..200 GHz")
    if not 1 <= a.threads <= 64:
        ap.error("--threads must be 1..64")
    for k in ("mesh", "hmetal", "hsheet", "hfar", "hsi", "margin", "air", "si_thick", "z0"):
        if getattr(a, k) is not None and not getattr(a, k) > 0:
            ap.error(f"--{k.replace('_', '-')} must be > 0")
    if not a.growth > 1:
        ap.error("--growth must be > 1")
    return a


def _replace_opts(argv: list, opts: dict) -> list:
    """argv with each option in opts (given as --opt VALUE or --opt=VALUE) set to its value."""
    out, skip = [], False
    for i, t in enumerate(argv):
        if skip:
            skip = False
            continue
        key = t.split("=", 1)[0]
        if key in opts:
            skip = "=" not in t
            continue
        out.append(t)
    for k, v in opts.items():
        out += [k, v]
    return out


def write_atomic(path: str, obj) -> None:
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=".em-", suffix=".tmp", dir=d)
    try:
        with os.fdopen(fd, "w") as fh:
            json.dump(obj, fh, indent=1)
            fh.write("\n")
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def main(argv=None) -> int:
    a = parse(sys.argv[1:] if argv is None else argv)
    for v in ("OMP_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
        os.environ[v] = str(a.threads)
    a.workdir = os.path.dirname(os.path.abspath(a.out))
    try:
        g = load_geom(a.geom)
        itf = read_itf(str(kit.itf()))
        # the result names the ITF relative to $PDK_ROOT: a stored fixture holds no path of
        # the machine that solved it
        itf["path"] = "$PDK_ROOT/" + ITF_REL
        geo = read_shapes(g, itf, g["symmetry_x0"])
        for p in g["ports"]:
            _check_port_gap(geo["layers"][p["layer"]]["region"], p["box"], g["symmetry_x0"])
        t0 = time.time()
        res = build_and_solve(g, itf, geo, a)
        wall = time.time() - t0
    except (InputError, kit.NoKit) as e:
        print(f"em: error: {e}", file=sys.stderr)
        return 2
    except (KeyboardInterrupt, SystemExit):
        raise
    except TooBig as e:
        if a.coarsen_steps <= 0:
            print(f"em: error: mesh has {e.args[0]} tetrahedra outside conductors > --max-tets "
                  f"{a.max_tets} (memory guard): raise --mesh or --max-tets", file=sys.stderr)
            return 3
        new = round(a.mesh * 1.15, 4)
        print(f"em: mesh has {e.args[0]} tetrahedra outside conductors > {a.max_tets}: "
              f"re-running with --mesh {new}", file=sys.stderr)
        argv = [sys.executable, "-m", "signoff.em"] + _replace_opts(
            sys.argv[1:] if argv is None else list(argv),
            {"--mesh": str(new), "--coarsen-steps": str(a.coarsen_steps - 1),
             "--mesh-requested": str(a.mesh_requested)})
        sys.stdout.flush()
        sys.stderr.flush()
        os.execv(sys.executable, argv)
    except Exception as e:                           # emerge/gmsh/PARDISO failure
        if a.verbose:
            raise
        msg = " ".join(str(e).split())[:300] or type(e).__name__
        print(f"em: error: field solve failed ({type(e).__name__}): {msg}", file=sys.stderr)
        return 4
    names = [p["name"] for p in g["ports"]]
    per_f = []
    for f, Z, S in res["rows"]:
        w = 2 * math.pi * f
        e = {"freq": f, "ports": names,
             "Z": [[[float(Z[i, j].real), float(Z[i, j].imag)] for j in range(len(names))]
                   for i in range(len(names))],
             "S_model": [[[float(S[i, j].real), float(S[i, j].imag)] for j in range(len(names))]
                                for i in range(len(names))]}
        for i in range(len(names)):
            L = Z[i, i].imag / w
            R = Z[i, i].real
            e[f"L{i + 1}"] = L
            e[f"R{i + 1}"] = R
            e[f"Q{i + 1}"] = Z[i, i].imag / R if R != 0 else float("inf")
        if len(names) >= 2:
            zm = (Z[0, 1] + Z[1, 0]) / 2
            e["M"] = zm.imag / w
            e["M12_M21"] = [Z[0, 1].imag / w, Z[1, 0].imag / w]
            e["k"] = e["M"] / math.sqrt(e["L1"] * e["L2"]) if e["L1"] > 0 and e["L2"] > 0 else None
        per_f.append(e)
    info = res["info"]
    out = {
        "tool": "signoff.em (emerge 3-D FEM)",
        "emerge_version": info.pop("emerge_version"),
        "hash": g["hash"], "geom": os.path.abspath(a.geom), "gds": g["gds"], "cell": g["cell"],
        "symmetry_x0": g["symmetry_x0"],
        "units": {"Z": "ohm [re, im], full structure, differential ports", "L": "H", "R": "ohm",
                  "freq": "Hz", "S_model": "S of the solved (half) model at port_z0_ohm"},
        "results": per_f,
        "mesh": {"tets": info["tets"], "tets_solved": info["tets_solved"], "dofs": info["dofs"],
                 "scale": a.mesh, "scale_requested": a.mesh_requested,
                 "auto_coarsened": a.mesh != a.mesh_requested, "max_tets": a.max_tets,
                 "h_metal_um": a.hmetal * a.mesh, "h_sheet_um": a.hsheet * a.mesh,
                 "h_far_um": a.hfar * a.mesh, "h_si_um": a.hsi * a.mesh, "growth": a.growth,
                 "order": a.order},
        "solver": {"threads": a.threads, "direct_solver": "emerge default (PARDISO when MKL loads)",
                   "port_z0_ohm": a.z0, "settings": info["settings"],
                   "t_mesh_s": info["t_mesh_s"], "t_solve_s": info["t_solve_s"],
                   "t_solve_per_freq_s": round(info["t_solve_s"] / max(1, len(per_f)), 1),
                   "t_wall_s": round(wall, 1)},
        "model": {"itf": itf["path"], "substrate": {"eps_r": SI_EPS, "rho_ohm_cm": SI_RHO_OHMCM,
                                                    "thickness_um": a.si_thick, "bottom": "PEC"},
                  "slabs": info["slabs"], "thick_metals": info["thick"],
                  "surface_impedance": info["surface_impedance"], "via_blocks": info["vias"],
                  "sheets": info["sheets"], "domain_um": info["domain_um"],
                  "margin_um": info["margin"], "air_um": info["air"], "outer_walls": "PEC",
                  "symmetry": "PEC wall at x=0 (odd/differential), Z_full = 2*Z_half"
                  if g["symmetry_x0"] else "none (full model)"},
    }
    write_atomic(a.out, out)
    for e in per_f:
        s = f"em: {e['freq'] / 1e9:g} GHz: L1 {e['L1'] * 1e12:.2f} pH R1 {e['R1']:.3f} Q1 {e['Q1']:.1f}"
        if "k" in e:
            s += (f"  L2 {e['L2'] * 1e12:.2f} pH R2 {e['R2']:.3f} Q2 {e['Q2']:.1f}  "
                  f"M {e['M'] * 1e12:.2f} pH k {e['k']:.4f}")
        print(s)
    print(f"em: {info['tets']} tets, {info['dofs']} dofs, wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
