"""Every command's help and its place in the dispatch table."""

import argparse

import pytest

from isochron.cli import COMMANDS, build_parser


def _commands():
    action = next(action for action in build_parser()._actions if isinstance(action, argparse._SubParsersAction))
    return action.choices


@pytest.mark.parametrize("name", sorted(_commands()))
def test_every_command_prints_its_help(name):
    # argparse formats each help text with %, so a bare percent sign in one stops --help
    assert name in _commands()[name].format_help()


def test_every_command_has_a_function_and_every_function_a_command():
    assert set(COMMANDS) == set(_commands())
