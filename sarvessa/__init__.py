"""Sarvessa tools: capture schedule, logic reference, benches and replay."""
