import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import crossings  # noqa: E402

TABLE = (ROOT / "tests" / "cases" / "signoff_table.md").read_text()


def test_rows_of_a_signoff_table():
    rows = crossings.table_rows(TABLE)
    assert [row["Worst"] for row in rows] == ["92", "1"]
    assert rows[0]["Limit"] == "at least 91, at most 93"
    assert rows[1]["Status"] == "met on the schematic"
    assert rows[0]["Where"] == "ss rvar=0.8 temp=-40.0"


def test_row_with_a_missing_cell_fails():
    lines = TABLE.splitlines()
    lines[2] = lines[2].rsplit("|", 2)[0] + "|"
    with pytest.raises(crossings.ReportError):
        crossings.table_rows("\n".join(lines))


def test_table_without_status_fails():
    with pytest.raises(crossings.ReportError):
        crossings.table_rows(TABLE.replace("Status", "State"))


@pytest.mark.parametrize("text", ["", "no table here\n", "| Row | Limit |\n"])
def test_empty_or_garbled_table_fails(text):
    with pytest.raises(crossings.ReportError):
        crossings.table_rows(text)


def test_escaped_pipe_stays_in_its_cell():
    line = ("| offset, \\|mean\\| + 3 sigma | at most 10 | 7.9 | ps | ff temp=125.0 | 7.9 | 7.9 | "
            "met on the schematic |")
    rows = crossings.table_rows("\n".join(TABLE.splitlines()[:2] + [line]))
    assert rows[0]["Row"] == "offset, |mean| + 3 sigma"
    assert rows[0]["Worst"] == "7.9"
