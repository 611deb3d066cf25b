"""Measured numbers in SQLite, keyed by everything that can change them."""

import hashlib
import json
import sqlite3
from pathlib import Path

from .decks import file_digest, reached_files


def digest(parts):
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


def run_key(deck_text, deck_folder, commands, version, osdi, measurement, reached=None):
    """Deck text, alter and analysis lines, ngspice version, every reached model file, OSDI modules and measurement code."""
    reached = reached_files(deck_text, deck_folder) if reached is None else reached
    models = {str(path): file_digest(path) for path in reached}
    modules = {str(Path(path)): file_digest(path) for path in osdi}
    return digest({"deck": deck_text, "commands": list(commands), "version": version,
                   "models": models, "osdi": modules, "measurement": measurement})


class Cache:
    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.db = sqlite3.connect(self.path, timeout=60)
        # Every worker writes after each run, so the journal is a write-ahead log to keep readers unblocked.
        self.db.execute("pragma journal_mode=wal")
        self.db.execute("pragma synchronous=normal")
        self.db.execute("create table if not exists result (key text primary key, value text not null)")
        self.db.commit()
        self.hits = 0
        self.misses = 0

    def get(self, key):
        row = self.db.execute("select value from result where key = ?", (key,)).fetchone()
        if row is None:
            self.misses += 1
            return None
        self.hits += 1
        return json.loads(row[0])

    def put(self, key, value):
        """Only finite measured numbers are stored, so a failed run can never come back as a result."""
        text = json.dumps(value, allow_nan=False)
        self.db.execute("insert or replace into result (key, value) values (?, ?)", (key, text))
        self.db.commit()

    def close(self):
        self.db.close()
