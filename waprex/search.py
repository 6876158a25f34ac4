"""Search over the placer's orders and cell widths for one cell, with the result kept as its layout hints."""

import argparse
import sys
import time
from pathlib import Path

from . import catalog
from .cells import ROOT, SEEDS, WIDER_SITES, GeneratorError, columns_of, generate, place_columns
from .devices import read_cdl
from .placer import PlacementError, density, order_of, place, place_in_order
from .template import load as load_template


def tries(name, cdl, seeds, wider_sites, site, hint=None):
    """(seed, order, slots, sites) of every try: each seed's order at its least width, then one site
    wider at a time, every seed at one width before the next. Given the hints, the one order is
    theirs (with None for its seed) from their width."""
    subckt = read_cdl(cdl, name)
    orders = []
    if hint is not None:
        slots = place_in_order(subckt.devices, hint["order"])
        width, _ = place_columns(slots, columns_of(slots, subckt), site, hint.get("sites", 0))
        orders.append((None, hint["order"], slots, round(width / site)))
    for seed in seeds if hint is None else ():
        order = order_of(place(subckt.devices, seed=seed))
        slots = place_in_order(subckt.devices, order)
        width, _ = place_columns(slots, columns_of(slots, subckt), site)
        orders.append((seed, order, slots, round(width / site)))
    return [(seed, order, slots, least + wider)
            for wider in range(wider_sites + 1) for seed, order, slots, least in orders]


def _joined(error):
    """Most signal nets that one routing attempt of a failed try joined, as "n/total", or "-" where
    the try failed before any net was routed."""
    context = getattr(error, "context", None) or {}
    if "joined" not in context:
        return "-"
    return f"{context['joined']}/{context['signal_nets']}"


def search(name, cdl, catalogue, seeds=SEEDS, wider_sites=WIDER_SITES, every=False, out=None, from_hints=False):
    """Draw each try until one routes (or every try); returns the rows as
    (seed, order, breaks, density, sites, routed, seconds, problem, route), where route is the
    routing of a try that routed as layout.route records it. from_hints tries the catalogue's
    order alone, from its width."""
    out = out or sys.stdout
    site = load_template(ROOT / "template" / "sg13g2_row.json")["site"]["width"]
    hint = catalog.cell(name, catalogue).get("layout", {})
    if from_hints and "order" not in hint:
        raise GeneratorError(f"{name}: no layout.order in the catalogue to start from")
    channel = hint.get("style") == "channel"
    if channel:
        # the channel style draws each order at the width it needs
        wider_sites = 0
    rows = []
    print(f"{'try':>3}  {'order':<9}  {'breaks':>6}  {'density':>7}  {'sites':>5}  {'routed':<6}  {'joined':>6}  "
          f"{'time':>7}", file=out)
    found = tries(name, cdl, seeds, wider_sites, site, hint if from_hints else None)
    for number, (seed, order, slots, sites) in enumerate(found, 1):
        start = time.monotonic()
        # a recorded route belongs to the order and width it was found on
        layout = {key: value for key, value in hint.items() if key not in ("order", "sites", "route")}
        route = None
        try:
            result = generate(name, cdl, seeds=(), catalogue=catalogue,
                              layout=dict(layout, order=order, sites=0 if channel else sites), wider_sites=0)
            if channel:
                sites = round(result.drawing.width / site)
            route = getattr(result, "route", None)
            problem = None
            joined = "all"
        except GeneratorError as error:
            # the last line names the try as the catalogue order, which here is the seed's
            problem = str(error).splitlines()[-1].split(": ", 1)[-1].strip()
            joined = _joined(error)
            if channel:
                sites = "-"
        seconds = time.monotonic() - start
        breaks = sum(1 for slot in slots if slot.gate is None)
        nets = density(slots)
        rows.append((seed, order, breaks, nets, sites, problem is None, seconds, problem, route))
        routed = "yes" if problem is None else "no"
        print(f"{number:>3}  {_origin(seed):<9}  {breaks:>6}  {nets:>7}  {sites:>5}  {routed:<6}  {joined:>6}  "
              f"{seconds:>5.1f} s", file=out)
        if problem is None and not every:
            break
    return rows


def _origin(seed):
    return "catalogue" if seed is None else f"seed {seed}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m waprex.search",
                                     description="try the placer's orders and widths on one cell")
    parser.add_argument("cell")
    parser.add_argument("--catalog", type=Path, default=catalog.PATH, help="catalogue of the cells")
    parser.add_argument("--netlists", type=Path, default=ROOT / "cells", help="folder of the CDL files")
    parser.add_argument("--write", action="store_true",
                        help="record the first order, width and routing that routed as layout.order, layout.sites "
                             "and layout.route")
    parser.add_argument("--all", action="store_true", help="go on through every try after the first that routed")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="the placer's seeds to try, in order")
    parser.add_argument("--from-hints", action="store_true",
                        help="try the catalogue's order alone, from its width, in place of the placer's orders")
    args = parser.parse_args(argv)

    cdl = args.netlists / f"{args.cell}.cdl"
    try:
        rows = search(args.cell, cdl, args.catalog, seeds=args.seeds, every=args.all, from_hints=args.from_hints)
    except (GeneratorError, PlacementError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    routed = [row for row in rows if row[5]]
    if not routed:
        print(f"{args.cell}: no order routed at up to {WIDER_SITES} sites over its least width", file=sys.stderr)
        for seed, _, _, _, sites, _, _, problem, _ in rows:
            print(f"  {_origin(seed)}, {sites} sites: {problem}", file=sys.stderr)
        return 1
    seed, order, _, _, sites, _, _, _, route = routed[0]
    print(f"{args.cell}: {_origin(seed)} routed at {sites} sites, order = {catalog.toml_value(order)}")
    if args.write:
        if not route:
            print(f"{args.cell}: the drawing that routed gave no routing to record", file=sys.stderr)
            return 1
        try:
            text = catalog.set_layout(args.catalog.read_text(), args.cell,
                                      {"order": order, "sites": sites, "route": route})
        except catalog.CatalogError as error:
            print(error, file=sys.stderr)
            return 1
        args.catalog.write_text(text)
        print(f"{args.cell}: layout.order, layout.sites and layout.route written to {args.catalog}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
