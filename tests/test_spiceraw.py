import numpy as np
import pytest

from katis import spiceraw


def raw_bytes(names=("v(v-sweep)", "v(d)", "i(@n.xm1.nsg13_lv_nmos[ids])"), points=3, values=None, flags="real",
              count=None, extra_header=""):
    lines = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {points}"]
    if extra_header:
        lines.append(extra_header)
    lines.append("Variables:")
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    if values is None:
        values = np.arange(points * len(names), dtype="<f8").reshape(points, len(names))
    return ("\n".join(lines) + "\n").encode() + np.asarray(values, dtype="<f8").tobytes()


def test_reads_vectors_by_name(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_bytes(raw_bytes())
    vectors = spiceraw.read(path)
    assert list(vectors) == ["v-sweep", "d", "@n.xm1.nsg13_lv_nmos[ids]"]
    assert vectors["d"].tolist() == [1.0, 4.0, 7.0]


@pytest.mark.parametrize("data, message", [
    (raw_bytes()[:-8], "truncated or garbled"),
    (raw_bytes() + b"\0" * 8, "truncated or garbled"),
    (raw_bytes().replace(b"Binary:\n", b"Values:\n"), "no 'Binary:' section"),
    (raw_bytes(flags="complex"), "expected a real plot"),
    (raw_bytes(count=2), "'No. Variables' says 2"),
    (raw_bytes(extra_header="a line without a colon"), "unparsed header line"),
    (raw_bytes(names=("v(a)", "v(a)")), "repeats"),
    (raw_bytes(values=np.full((3, 3), np.nan)), "NaN"),
    (b"\xff\xfe garbage Binary:\n", "header is not text"),
])
def test_damaged_raw_is_refused(tmp_path, data, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(data)
    with pytest.raises(spiceraw.RawError, match=message):
        spiceraw.read(path)


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(spiceraw.RawError, match="cannot read"):
        spiceraw.read(tmp_path / "absent.raw")
