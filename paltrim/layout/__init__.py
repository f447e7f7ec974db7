"""Layout primitives and cells drawn with gdstk."""
