"""Gurd read-path model"""
