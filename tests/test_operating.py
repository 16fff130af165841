"""Operating point tables."""

from pathlib import Path

import pytest

from olepad.operating import OperatingError, current_change, find, margin, read_show, region

CASE = Path(__file__).parent / "cases" / "show_hold.txt"


def test_reads_every_device_and_parameter():
    print("reading a show table of five devices")
    devices = read_show(CASE.read_text())
    assert len(devices) == 5
    assert find(devices, "xcsa.xmps[0]")["id"] == pytest.approx(0.967e-6)
    assert find(devices, "xcsa.xmi[0]")["gm"] == pytest.approx(32.7e-6)
    assert find(devices, "xcsa.xmw")["gds"] == pytest.approx(2e-7)


def test_margins_and_regions():
    print("checking margins and regions")
    devices = read_show(CASE.read_text())
    assert margin(find(devices, "xcsa.xmps[0]")) == pytest.approx(0.161)
    assert margin(find(devices, "xcsa.xmns[0]")) == pytest.approx(0.126)
    assert region(find(devices, "xcsa.xmi[0]")) == "weak"
    assert region(find(devices, "xcsa.xmr")) == "triode"
    assert region(find(devices, "xcsa.xmps[0]")) == "strong"


def test_current_change_of_units():
    print("checking a small-signal current change of 18 units")
    top = find(read_show(CASE.read_text()), "xcsa.xmps[0]")
    change = current_change(top, 1e-3, -2e-3, 18)
    assert change == pytest.approx(18 * (13.55e-6 * 1e-3 - 2e-8 * 2e-3))


def test_missing_and_ambiguous_devices_fail():
    print("checking that missing and ambiguous devices fail")
    devices = read_show(CASE.read_text())
    with pytest.raises(OperatingError):
        find(devices, "xcsa.xmpa")
    with pytest.raises(OperatingError):
        find(devices, "xcsa.xm")


def test_truncated_table_loses_its_rows():
    print("checking that a cut table leaves parameters missing")
    text = CASE.read_text()
    cut = text[:text.index("      vdsat")]
    devices = read_show(cut)
    with pytest.raises(OperatingError):
        margin(find(devices, "xcsa.xmps[0]"))


def test_garbled_row_is_not_read():
    print("checking that a garbled row is skipped, not read as a number")
    text = CASE.read_text().replace("0.114000", "0.1x4000", 1)
    devices = read_show(text)
    with pytest.raises(OperatingError):
        margin(find(devices, "xcsa.xmps[0]"))
