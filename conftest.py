"""Puts the repository root on sys.path so that tests import pauflo and benches as in the benches' post scripts."""
