import pytest

from waprex.devices import NetlistError, contact_rows, read_cdl
from waprex.tech import RULES

CONTACT = RULES["Cnt.a"]
ENCLOSURE = RULES["Cnt.c"]
PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]


def test_one_contact_fits_exactly():
    span = CONTACT + 2 * ENCLOSURE
    assert len(contact_rows(0.0, span)) == 1


def test_just_under_one_contact_fits_none():
    span = CONTACT + 2 * ENCLOSURE - 0.005
    assert contact_rows(0.0, span) == []


def test_second_contact_needs_a_whole_pitch():
    span = CONTACT + PITCH + 2 * ENCLOSURE
    assert len(contact_rows(0.0, span)) == 2
    assert len(contact_rows(0.0, span - 0.005)) == 1


def test_compressor_schematic_reads():
    subckt = read_cdl("cells/wa_cmp42_1.cdl", "wa_cmp42_1")
    assert len(subckt.devices) == 49
    assert {"P0", "P1", "P2", "P3", "CIN", "S", "C", "COUT", "VDD", "VSS"} <= set(subckt.ports)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_cdl("tests/cases/no_such.cdl", "none")


def test_garbled_device_fails():
    with pytest.raises(NetlistError):
        read_cdl("tests/cases/garbled.cdl", "bad")
