"""Behavioural model of BILT, with its parameters taken from block simulations at one corner."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Model:
    """The sampler, then the buffer read at the end of hold, then the noise of the clocked circuit."""
    sampler: object
    buffer: object
    noise: object

    def latency(self, period):
        """Delay from a read instant back to the effective sampling instant of its sample, in seconds."""
        return self.sampler.latency(period)

    def outputs(self, source, reads, period, rng=None, supply=None):
        """Differential outputs at the reads for a differential input source(t) at the pins."""
        reads = np.asarray(reads, dtype=float)
        held, track = self.sampler.hold_and_track(source, reads, period)
        outputs = self.buffer.output(held, supply, period, track)
        if rng is not None:
            outputs = outputs + self.noise.draw(rng, outputs.size)
        return outputs


def characterise(setup):
    """The model of one corner, every parameter fitted to block decks run at that corner."""
    from . import buffer, noise, sampler

    follower = buffer.characterise(setup)
    return Model(sampler.characterise(setup), follower, noise.characterise(setup, follower.read_gain()))
