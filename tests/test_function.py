import itertools
import re

import pytest

from cleat.function import Function, FunctionError


def agrees(text, reference, names):
    """True when the parsed text and a Python reference give the same output in every state."""
    function = Function(text)
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))
        if function(state) != reference(**state):
            return False
    return True


# operators

def test_not():
    assert agrees("!A", lambda A: 1 - A, "A")


def test_and():
    assert agrees("A&B", lambda A, B: A & B, "AB")


def test_or():
    assert agrees("A|B", lambda A, B: A | B, "AB")


def test_xor():
    assert agrees("A^B", lambda A, B: A ^ B, "AB")


def test_parentheses_group_first():
    assert agrees("!(A&B)", lambda A, B: 1 - (A & B), "AB")
    assert agrees("(A|B)&C", lambda A, B, C: (A | B) & C, "ABC")


def test_spaces_ignored():
    assert agrees("  ! ( A & B )  ", lambda A, B: 1 - (A & B), "AB")


# precedence, each case checked against the other grouping too

def test_not_binds_tighter_than_and():
    assert agrees("!A&B", lambda A, B: (1 - A) & B, "AB")
    assert not agrees("!A&B", lambda A, B: 1 - (A & B), "AB")


# Liberty binds ^ tighter than &, as OpenSTA's report_lib_cell and Yosys's eval read it
def test_xor_binds_tighter_than_and():
    assert agrees("A^B&C", lambda A, B, C: (A ^ B) & C, "ABC")
    assert not agrees("A^B&C", lambda A, B, C: A ^ (B & C), "ABC")
    assert agrees("A&B^C", lambda A, B, C: A & (B ^ C), "ABC")


def test_xor_binds_tighter_than_or():
    assert agrees("A|B^C", lambda A, B, C: A | (B ^ C), "ABC")
    assert not agrees("A|B^C", lambda A, B, C: (A | B) ^ C, "ABC")


def test_and_binds_tighter_than_or():
    assert agrees("A|B&C", lambda A, B, C: A | (B & C), "ABC")
    assert not agrees("A|B&C", lambda A, B, C: (A | B) & C, "ABC")


# constants and inputs

def test_constants():
    assert Function("1")({}) == 1
    assert Function("0")({}) == 0
    assert Function("1").inputs == Function("0").inputs == []
    assert agrees("A&1", lambda A: A, "A")
    assert agrees("A|0", lambda A: A, "A")


def test_inputs_sorted_once():
    assert Function("B&A|!B").inputs == ["A", "B"]


def test_missing_level():
    with pytest.raises(FunctionError, match="no level for B"):
        Function("A&B")({"A": 1})


# garbled text

@pytest.mark.parametrize("text, fragment", [
    ("A &", "expected a name, 0, 1 or '('"),
    ("(A", "unclosed parenthesis"),
    ("A $ B", "cannot read '$ B'"),
    ("A)", "unexpected ')'"),
    ("A B", "unexpected 'B'"),
    ("2", "cannot read '2'"),
    ("", "empty function"),
])
def test_garbled(text, fragment):
    with pytest.raises(FunctionError, match=re.escape(fragment)):
        Function(text)


# Verilog

@pytest.mark.parametrize("text, verilog", [
    ("!A", "~A"),
    ("!(A&B)", "~(A & B)"),
    ("A^B|C", "((A ^ B) | C)"),
    ("A|B^C&!D", "(A | ((B ^ C) & ~D))"),
    ("1", "1'b1"),
    ("0", "1'b0"),
])
def test_verilog(text, verilog):
    assert Function(text).verilog() == verilog
