# =============================================================================
# test_docs.py  the documents build with no docutils message
# =============================================================================

import io
from pathlib import Path

import docutils.core
import pytest

DOCS = sorted((Path(__file__).resolve().parent.parent / "doc").glob("*.rst"))


def messages(text, name="text.rst"):
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=name,
                                  settings_overrides={"warning_stream": stream, "report_level": 2,
                                                      "halt_level": 5})
    return stream.getvalue()


def test_every_document_is_found():
    assert {path.name for path in DOCS} >= {"datasheet.rst", "design_review.rst", "failures.rst"}


@pytest.mark.parametrize("path", DOCS, ids=lambda path: path.name)
def test_document_builds_clean(path):
    assert messages(path.read_text(), str(path)) == ""


def test_malformed_table_is_caught():
    table = "\n".join(["=====  ====", "Name   Value", "=====  ====",
                       "long entry here  1", "=====  ====", ""])
    assert "Malformed table" in messages(table)
