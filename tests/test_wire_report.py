import pytest

from isochron.kit import find_kit
from isochron.wires.loadreport import markdown
from isochron.wires.wireload import score, score_misses


def _summary(scores):
    within = sum(value <= 0.10 for value in scores.values())
    values = sorted(scores.values())
    return {
        "name": "isochron_counter", "width": 32, "cells": 120, "versions": {"yosys": "Yosys", "openroad": "26Q2"},
        "seconds": 3.0, "synthesis_seconds": 0.3,
        "placement_seconds": {"first": 0.2, "second": 0.2, "dense": 0.2, "scores": 2.1},
        "utilisation": 40, "density": 0.6, "dense_density": 0.75, "pin_seed": 1, "internal_nets": 88, "port_nets": 35,
        "model": {"1": {"length": 3.0, "nets": 65}, "4": {"length": 18.0, "nets": 17}}, "slope": 5.0,
        "second": {"1": {"length": 3.3, "nets": 65}, "4": {"length": 18.0, "nets": 17}},
        "dense": {"1": {"length": 2.9, "nets": 65}}, "ports": {"3": {"length": 40.0, "nets": 11}},
        "totals": {"first": 2000.0, "second": 2010.0, "dense": 1800.0},
        "errors": {"1": 0.0909, "4": 0.0}, "median": 0.04545, "bound": 0.10, "passed": True, "min_nets": 10,
        "unfitted": {"2": {"nets": 2, "read": 8.0, "how": "between fanouts 1 and 4", "first": 8.0, "second": 10.0}},
        "scores": scores, "score_errors": {seed: {"1": value, "4": value} for seed, value in scores.items()},
        "score": {"median": values[len(values) // 2], "within": within, "goal": 9,
                  "missed": [key.rsplit("/", 1)[1] for key in score_misses(score(scores))]},
    }


def test_reading_between_fanouts_is_set_beside_its_placed_nets():
    text = markdown(_summary({"2": 0.05}), [], "isochron wires", "abc", find_kit().typ_liberty)
    assert "| 2 | 2 | 8.000 | between fanouts 1 and 4 | 8.000 | +0.0 % | 10.000 | -20.0 % |" in text
    assert "A 32-bit synchronous counter" in text


@pytest.mark.parametrize("high, said", [(2, "Both aims are met."), (3, "The score misses its count of 9."),
                                        (6, "The score misses its median and its count of 9.")])
def test_score_sentence_names_what_it_misses(high, said):
    scores = {str(seed): 0.15 if seed < 2 + high else 0.05 for seed in range(2, 13)}
    text = markdown(_summary(scores), [], "isochron wires", "abc", find_kit().typ_liberty)
    assert said in text
    assert f"{11 - high} of 11 orders are within 10 %" in text
