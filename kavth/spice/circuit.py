"""A loaded circuit whose analyses are cached by the deck and every command since load."""

from kavth.spice import cache as cache_module
from kavth.spice import kit


def measure_tag(function, session_type):
    """Names a measurement and hashes the code a cached result passes through: the measurement, the
    session class that ran ngspice and read its vectors, this module, and every kavth module those
    reach. A change in a shared helper or in the session's failure check then misses the cache as
    well as a change in the measurement itself."""
    digest = cache_module.code_digest(function, session_type, Circuit)
    return f"{function.__module__}.{function.__qualname__}:" + digest[:16]


def _settings(command):
    """(target, command) pairs a command sets; a later command on the same target replaces it.

    `option a=1 b=2` sets two targets, `alter x = 1` one, and anything else (a `save`, say) is
    its own target.
    """
    words = command.split()
    if not words:
        raise ValueError("empty command")
    head = words[0].lower()
    if head in ("option", "options"):
        pairs = [word for word in words[1:]]
        if not pairs or any("=" not in pair for pair in pairs):
            raise ValueError(f"option command without name=value pairs: {command!r}")
        return [(f"option {pair.split('=')[0].lower()}", f"option {pair}") for pair in pairs]
    if head in ("alter", "altermod", "alterparam") and "=" in command:
        return [(" ".join(command.split("=")[0].lower().split()), command)]
    return [(" ".join(words).lower(), command)]


class Circuit:
    """Loads lazily: a job whose every analysis is cached parses no library at all.

    The cache key holds the deck and the circuit's state when the analysis runs, which is the
    last command sent to each target since the deck was loaded. A worker keeps its loaded
    deck from job to job, so a new Circuit on the same deck carries on from the state that the
    session already holds, and nothing is parsed again.
    """

    def __init__(self, session, deck_lines, name, cache, root=None):
        self.session = session
        self.deck_lines = list(deck_lines)
        # key on paths below the project root as relative, so that a copy of the project (a fault
        # build, another clone) finds the same entries; every included netlist's hash is in the deck
        self.key_lines = [line.replace(str(root), "$ROOT") for line in deck_lines] if root else self.deck_lines
        self.name = name
        self.cache = cache
        self.state = {}
        self.misses = 0
        self.hits = 0

    @property
    def commands(self):
        return list(self.state.values())

    def alter(self, command):
        if command.strip().lower() == "reset":
            raise ValueError("reset reloads the circuit and drops every alter; load a new Circuit instead")
        for target, text in _settings(command):
            self.state[target] = text

    def _is_loaded(self):
        return self.session is not None and self.session.loaded == tuple(self.deck_lines)

    def effective_state(self):
        """The state the next analysis will see: the loaded circuit's, with this one's commands on top."""
        base = self.session.state if self._is_loaded() else {}
        return dict(base, **self.state)

    def ensure_loaded(self):
        if not self._is_loaded():
            self.session.load(self.deck_lines, self.name)
        for target, text in self.state.items():
            if self.session.state.get(target) != text:
                self.session.command(text)
                self.session.state[target] = text

    def key(self, analysis, measure, *args):
        """The cache key of `analysis` run in the current state and read by measure(session, *args)."""
        tag = measure_tag(measure, type(self.session)) + repr(args)
        state = self.effective_state()
        commands = [state[target] for target in sorted(state)]
        return cache_module.key(self.key_lines, commands + [analysis], self.session.version,
                                kit.library_hash(), tag)

    def run(self, analysis, measure, *args):
        """Run `analysis` in the current state and return measure(session, *args), cached."""
        name = self.key(analysis, measure, *args)
        found = self.cache.get(name) if self.cache else None
        if found is not None:
            self.hits += 1
            return found
        self.ensure_loaded()
        self.session.command(analysis)
        try:
            result = measure(self.session, *args)
        finally:
            # plots pile up in a long-lived worker
            self.session.command("destroy all")
        if self.cache:
            self.cache.put(name, result)
        self.misses += 1
        return result
