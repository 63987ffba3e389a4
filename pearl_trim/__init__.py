"""Production trim of the pearl-trim anti-alias filter."""
