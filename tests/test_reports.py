# ---------------------------------------------------------------------------------------------
# test_reports.py: committed generated reports are fresh
# ---------------------------------------------------------------------------------------------
from vosum import cases
from vosum.cell import ROOT


def test_router_report_is_fresh(built):
    rows = [cases.run(cases.load(p))[0] for p in cases.all_cases()]
    fresh = cases.report(rows, cases.cell_metal2(built))
    assert (ROOT / "reports" / "router.md").read_text() == fresh, \
        "reports/router.md is stale: run python -m vosum.cases report"
