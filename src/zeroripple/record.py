"""A cell's record: everything the flow knows about one cell, declared once (library.py holds
the records; every stage receives a record instead of looking a cell up by name).

    name        the cell (its folder cells/<name>/, its GDS top, its Liberty cell)
    kind        logic: a CML function, characterised (PRBS7 tables, sweep, Liberty arcs);
                support: a row slice without a CML logic bench (its stated test instead);
                row: a slice made of slices that is not a library cell (the demonstrator)
    topology    the circuit (topology.py): pins, function, model, arcs, devices, states
    generator   its layout generator, "module:Class" under zeroripple.generators
    spec        what its generator and benches are sized from (spec.py; SI units)
    nearest_kit the kit cell that does the same job (the quiet-supply and speed comparison)
    table_rate  Gbit/s of its typ/slow/fast table (and the floor of its rate sweep)
    bench_load  F per output rail on its benches (the Liberty's load index is this times
                library.LOAD_STEPS)
    summary     what a slice without logic is (its page, cells/<name>/<name>.md)
    stated_test a support slice's stated test (STATED_TESTS): bias, term, decap, cml2cmos, replica
                (the `dc` stage), demo (the `demo` stage); None for a slice checked by DRC/LVS alone
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass

from .bench import CLOAD
from .kit import BUILD, REPO
from .topology import Topology

TABLE_RATE = 2.5      # Gbit/s, the rate of the typ/slow tables (every cell passes it at slow)

KINDS = ("logic", "support", "row")
# the bench of each stated test: bias_bench, dc_bench (term, decap), cml2cmos_bench, replica_bench
# (the `dc` stage), demo_bench (the `demo` stage)
STATED_TESTS = ("bias", "term", "decap", "cml2cmos", "replica", "demo")
SUPPLIES = ("VDD", "VSS")


class CellError(ValueError):
    """An unknown cell or a record that cannot be; the message names the fix."""


@dataclass(frozen=True, eq=False)
class Cell:
    name: str
    kind: str
    topology: Topology
    generator: str
    spec: object = None
    nearest_kit: str | None = None
    table_rate: float = TABLE_RATE
    bench_load: float = CLOAD         # bench.py's default output load
    summary: str = ""
    stated_test: str | None = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CellError(f"{self.name}: kind '{self.kind}' is not one of {', '.join(KINDS)}")
        if self.stated_test is not None and self.stated_test not in STATED_TESTS:
            raise CellError(f"{self.name}: stated_test '{self.stated_test}' is not one of {', '.join(STATED_TESTS)}")
        if self.kind == "logic" and self.topology.model is None:
            raise CellError(f"{self.name}: a logic cell needs a topology with a logic function, "
                            f"not {self.topology.name}")
        if ":" not in self.generator:
            raise CellError(f"{self.name}: generator '{self.generator}' is not 'module:Class'")

    # ---- where its files are
    @property
    def cdl(self):
        return REPO / "cells" / self.name / f"{self.name}.cdl"

    @property
    def build_dir(self):
        return BUILD / self.name

    @property
    def gds(self):
        return self.build_dir / f"{self.name}.gds"

    @property
    def pex(self):
        return self.build_dir / "pex" / f"{self.name}.pex.spice"

    # ---- what it is
    @property
    def pins(self) -> tuple[str, ...]:
        """Its pins but the supplies (the generator's pins), in the CDL's port order."""
        return tuple(p for p in self.topology.ports if p not in SUPPLIES)

    @property
    def extracted(self) -> bool:
        """Extracted for its benches: every logic cell and every slice with a stated test."""
        return self.kind == "logic" or self.stated_test is not None

    @property
    def in_lef(self) -> bool:
        """A row slice of the library's LEF and Liberty (the demonstrator is a block)."""
        return self.kind != "row"

    @property
    def clocked(self) -> bool:
        return self.topology.clocked

    def cdl_port_faults(self, cdl=None) -> list[str]:
        """Where the hand CDL's .SUBCKT ports differ from the topology's pins (names and order):
        the port list is declared once, in the topology; the CDL must agree."""
        from .bench import parse_subckt
        ports, _ = parse_subckt(cdl or self.cdl, self.name)
        if ports == self.topology.ports:
            return []
        return [f"{self.name}: the CDL's ports {' '.join(ports)} are not its topology's "
                f"{' '.join(self.topology.ports)} (topology.py {self.topology.name})"]

    def generator_class(self):
        mod, _, cls = self.generator.partition(":")
        name = f"{__package__}.generators.{mod}"
        try:
            module = importlib.import_module(name)
        except ModuleNotFoundError as e:
            if e.name != name:          # the module is there, something it imports is not
                raise
            module = None
        if not hasattr(module, cls):
            raise CellError(f"{self.name}: generator {self.generator} not found under zeroripple/generators/: "
                            f"name a module and a class there")
        return getattr(module, cls)
