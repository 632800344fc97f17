"""armoredring support code."""
