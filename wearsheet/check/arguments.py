"""Arguments of the project's checks"""

import argparse


class CheckArguments(argparse.ArgumentParser):
    """A parser whose wrong argument is a failed check, not an exit from inside the wearsheet command"""

    def __init__(self, *arguments, failure, **options):
        super().__init__(*arguments, **options)
        self.failure = failure

    def error(self, message):
        raise self.failure(f"{self.prog}: {message}")
