"""Charge bookkeeping and sizing of the front end"""
