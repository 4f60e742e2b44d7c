"""A loaded circuit whose analyses are cached by the deck and every command since load."""

import hashlib
import inspect

from kavth.spice import cache as cache_module
from kavth.spice import kit


def measure_tag(function):
    """Names a measurement and hashes its source, so that a changed measurement misses the cache."""
    try:
        source = inspect.getsource(function)
    except (OSError, TypeError):
        source = repr(function)
    return f"{function.__module__}.{function.__qualname__}:" + hashlib.sha256(source.encode()).hexdigest()[:16]


class Circuit:
    """Loads lazily: a job whose every analysis is cached parses no library at all."""

    def __init__(self, session, deck_lines, name, cache, root=None):
        self.session = session
        self.deck_lines = list(deck_lines)
        # key on paths below the project root as relative, so that a copy of the project (a fault
        # build, another clone) finds the same entries; every included netlist's hash is in the deck
        self.key_lines = [line.replace(str(root), "$ROOT") for line in deck_lines] if root else self.deck_lines
        self.name = name
        self.cache = cache
        self.commands = []
        self.applied = 0
        self.loaded = False
        self.misses = 0
        self.hits = 0

    def alter(self, command):
        if command.strip().lower() == "reset":
            raise ValueError("reset reloads the circuit and drops every alter; load a new Circuit instead")
        self.commands.append(command)

    def ensure_loaded(self):
        if not self.loaded:
            self.session.load(self.deck_lines, self.name)
            self.loaded = True
            self.applied = 0
        for command in self.commands[self.applied:]:
            self.session.command(command)
        self.applied = len(self.commands)

    def run(self, analysis, measure, *args):
        """Run `analysis` in the current state and return measure(session, *args), cached."""
        tag = measure_tag(measure) + repr(args)
        name = cache_module.key(self.key_lines, self.commands + [analysis], self.session.version,
                                kit.library_hash(), tag)
        found = self.cache.get(name) if self.cache else None
        if found is not None:
            self.hits += 1
            return found
        self.ensure_loaded()
        self.session.command(analysis)
        result = measure(self.session, *args)
        if self.cache:
            self.cache.put(name, result)
        self.misses += 1
        return result
