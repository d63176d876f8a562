import itertools
import tomllib

import pytest

from birail import cell, vectors
from birail.vectors import VectorError
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "and2_fragment.toml"


def and2():
    return cell.load("and2")


def inverter(**changes):
    data = tomllib.loads(CASE.read_text())
    data.update(changes)
    return cell.parse(data, "case")


def by_label(cell_description):
    return {vector.label: vector for vector in vectors.legal(cell_description)}


# EXPRESSIONS

@pytest.mark.parametrize("text, values, expected", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A & B ^ C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A ^ B | C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("!A & B", {"A": 1, "B": 0}, 0),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("~A", {"A": 0}, 1),
    ("!!A", {"A": 1}, 1),
])
def test_precedence(text, values, expected):
    assert vectors.evaluate(text, values) == expected


def test_brackets_override_precedence():
    values = {"A": 1, "B": 0, "C": 0}
    assert vectors.evaluate("A | B & C", values) == 1
    assert vectors.evaluate("(A | B) & C", values) == 0


@pytest.mark.parametrize("text, expected", [("0", 0), ("1", 1), ("A & 1", 1), ("A & 0", 0)])
def test_constants(text, expected):
    assert vectors.evaluate(text, {"A": 1}) == expected


@pytest.mark.parametrize("text, word", [
    ("A & C", "'C' in 'A & C' is not a pin"),
    ("(A & B", "unbalanced brackets"),
    ("((A)", "unbalanced brackets"),
    ("A & B)", "text left"),
    ("", "empty expression"),
    ("   ", "empty expression"),
    ("A B", "text left"),
    ("A &", "operand is missing"),
    ("& A", "operand is missing"),
    ("()", "operand is missing"),
    ("!", "operand is missing"),
    ("A + B", "unexpected '\\+'"),
    ("A & 2", "unexpected '2'"),
    ("10", "text left"),
])
def test_bad_expression(text, word):
    with pytest.raises(VectorError, match=word):
        vectors.evaluate(text, {"A": 1, "B": 0})


# LEGAL VECTORS

def test_and2_legal_vectors():
    found = vectors.legal(and2())
    assert [vector.label for vector in found] == ["00", "01", "10", "11"]
    assert found[1].rails == (("A", 0), ("A_N", 1), ("B", 1), ("B_N", 0))
    assert found[2].high() == ["A", "B_N"]
    assert found[3].value("A_N") == 0


def test_and2_logic_pins():
    assert vectors.data_pins(and2()) == ["A", "A_N", "B", "B_N"]
    assert vectors.logic_pins(and2()) == ["A", "B"]


def test_unsatisfiable_legal_expression():
    with pytest.raises(VectorError, match="no assignment of \\['A'\\] meets 'A & !A'"):
        vectors.legal(inverter(legal="A & !A"))


def test_missing_legal_expression():
    with pytest.raises(VectorError, match="has no legal expression"):
        vectors.legal(inverter())


def test_labels_must_name_each_vector_once():
    data = tomllib.loads(CASE.read_text())
    data.update(ports=data["ports"] + ["A_N"], inputs=["A", "A_N"], legal="A | A_N")
    with pytest.raises(VectorError, match="do not name each legal vector once"):
        vectors.legal(cell.parse(data, "case"))


def test_garbled_legal_expression():
    with pytest.raises(VectorError, match="not a pin"):
        vectors.legal(inverter(legal="A & C"))


# EULER CIRCUIT

@pytest.mark.parametrize("count", range(1, 7))
def test_euler_circuit_visits_every_ordered_pair_once(count):
    walk = vectors.euler_circuit(count)
    steps = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == 0
    assert sorted(steps) == sorted(itertools.product(range(count), repeat=2))


@pytest.mark.parametrize("count", [0, -1])
def test_euler_circuit_needs_a_vertex(count):
    with pytest.raises(VectorError, match="at least one vertex"):
        vectors.euler_circuit(count)


def test_ordered_pairs():
    found = vectors.legal(and2())
    sequence = vectors.ordered_pairs(found)
    assert len(sequence) == 17
    assert sequence[0] is sequence[-1] is found[0]
    steps = {(first.label, second.label) for first, second in zip(sequence, sequence[1:])}
    assert steps == {(first, second) for first in ("00", "01", "10", "11")
                     for second in ("00", "01", "10", "11")}


# THESIS

def test_thesis_sequences():
    found = vectors.legal(and2())
    sequences = vectors.thesis(and2(), found, 4)
    labels = {name: [vector.label for vector in sequence] for name, sequence in sequences.items()}
    assert labels == {
        "alternating": ["00", "11", "00", "11"],
        "every_second": ["00", "00", "11", "11"],
        "zeros": ["00"] * 4,
        "ones": ["11"] * 4,
    }


def test_thesis_cut_to_length():
    sequences = vectors.thesis(and2(), vectors.legal(and2()), 3)
    assert [vector.label for vector in sequences["every_second"]] == ["00", "00", "11"]


def test_thesis_vector_must_be_legal():
    found = [vector for vector in vectors.legal(and2()) if vector.label != "11"]
    with pytest.raises(VectorError, match="thesis vector 11 is not legal"):
        vectors.thesis(and2(), found, 4)


# OUTPUTS

@pytest.mark.parametrize("label, y, y_n", [("00", 0, 1), ("01", 0, 1), ("10", 0, 1), ("11", 1, 0)])
def test_and2_outputs_evaluating(label, y, y_n):
    assert vectors.outputs(and2(), by_label(and2())[label], 1) == {"Y": y, "Y_N": y_n}


@pytest.mark.parametrize("label", ["00", "01", "10", "11"])
def test_and2_outputs_precharged(label):
    assert vectors.outputs(and2(), by_label(and2())[label], 0) == {"Y": 0, "Y_N": 0}
