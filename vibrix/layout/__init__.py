"""Layout primitives and cells"""
