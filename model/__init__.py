"""Lavix column model"""
