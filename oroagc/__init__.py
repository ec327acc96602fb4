"""oroagc measurement code."""
