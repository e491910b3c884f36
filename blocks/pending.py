import os
import sys

from blocks.cgm_bias import crossings
from carts.pending import bench, cell, every, fault, files, lvs_klayout, main, make_rule, review_complete

# design review findings
REVIEW_FINDINGS = 16


def crossings_met(root):
    # A garbled record raises in the reader, so that it counts neither as delivered nor as missing.
    path = os.path.join(root, crossings.RECORD)
    return os.path.isfile(path) and crossings.complete(path, root)


# part for each project row
PARTS = {
    "carts:usecase:characterise": files("tests/test_usecase_characterise.py"),
    "carts:usecase:no_balanced_unit": files("tests/test_composite.py"),
    "carts:usecase:paper_acceptance": files("tests/test_paper_acceptance.py"),
    "carts:usecase:residual_bruteforce": files("carts/residual.py", "tests/test_residual.py"),
    "carts:cell:carts_rzt": cell("carts_rzt", "designs/carts_rzt.toml", "cells/carts_rzt.spice", "benches/tc.sp",
                                 "benches/value.sp", config="cgm_bias"),
    "carts:view:netlist": files("carts/netlist.py", "carts/templates/resistor.spice.j2", "carts/templates/resistor.cdl.j2"),
    "carts:view:gds": files("carts/layout.py", "carts/klayout/resistor_array.py"),
    "carts:view:lef": files("carts/lef.py", "lef/carts_rzt.lef"),
    "carts:view:verilog_a": files("carts/vamodel.py", "model/carts_rzt.va"),
    "carts:cell:cgm_bias": cell("cgm_bias", "cells/cgm_bias.spice", "blocks/cgm_bias/layout.py", config="cgm_bias"),
    "carts:lvs-klayout:carts_rzt": lvs_klayout("carts_rzt"),
    "carts:lvs-klayout:cgm_bias": lvs_klayout("cgm_bias"),
    "carts:lvs-klayout:carts_nested": lvs_klayout("carts_nested"),
    "carts:lvs-klayout:carts_rsil": lvs_klayout("carts_rsil"),
    "carts:lvs-klayout:carts_rhigh": lvs_klayout("carts_rhigh"),
    "carts:lvs-klayout:carts_composite": lvs_klayout("carts_composite"),
    "carts:check:guard_ring": files("carts/checks/guard_ring.py"),
    "carts:check:lu_b": files("carts/checks/lu_b.py"),
    "carts:check:wide_metal_spacing": files("carts/checks/wide_metal_spacing.py"),
    "carts:fault:unit_length_doubled": fault("unit_length_doubled", config="cgm_bias"),
    "carts:fault:strap_opened": fault("strap_opened", config="cgm_bias"),
    "carts:fault:poly_spacing_cut": fault("poly_spacing_cut", config="cgm_bias"),
    "carts:fault:emitter_ratio_one": fault("emitter_ratio_one", config="cgm_bias"),
    "carts:fault:tc_minmax_swapped": fault("tc_minmax_swapped", config="cgm_bias"),
    "carts:fault:guard_ring_missing": fault("guard_ring_missing", config="cgm_bias"),
    "carts:corners:crossings": crossings_met,
    "carts:doc:design_review": review_complete("doc/design_review.rst", REVIEW_FINDINGS),
    "carts:next:ptc_ntc_variants": every(
        cell("carts_rptc", "designs/carts_rptc.toml", config="carts_var"), bench("carts_rptc", config="carts_var"),
        cell("carts_rntc", "designs/carts_rntc.toml", config="carts_var"), bench("carts_rntc", config="carts_var")),
    "carts:next:trimmed_reference": cell("cgm_bias_trim", "cells/cgm_bias_trim.spice", config="cgm_bias_trim"),
    "carts:next:mc_yield": make_rule("mc-yield"),
    "carts:next:every_tree": every(*(cell(name, config="carts_var")
                                     for name in ("carts_nested", "carts_rsil", "carts_rhigh", "carts_composite"))),
    "carts:view:xschem_symbol": files("carts/symbol.py", "carts/templates/resistor.sym.j2", "cells/carts_rzt.sym"),
    "carts:fault:tc_sign_dropped": fault("tc_sign_dropped", config="carts_var"),
    "carts:fault:trim_bit_stuck": fault("trim_bit_stuck", config="cgm_bias_trim"),
    "carts:study:corner_robust": files("doc/corner_robust.rst"),
}


if __name__ == "__main__":
    sys.exit(main(PARTS))
