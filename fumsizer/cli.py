# ----------------------------------------------------------------------------
# cli.py    Command line of fumsizer
# ----------------------------------------------------------------------------

import click

from fumsizer import __version__
from fumsizer.measure import phases


@click.group()
@click.version_option(__version__, prog_name="fumsizer")
def main():
    """Sizing of a dual-input switched-capacitor harvester on SKY130."""


main.add_command(phases.main, name="phases")
