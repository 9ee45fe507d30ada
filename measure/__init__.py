"""Lane measurements."""
