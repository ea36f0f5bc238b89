"""HARKO measurement scripts: raw-file reading and the figures of the benches."""
