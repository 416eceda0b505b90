#include "pulselane.h"

#include <stddef.h>

#define PL_RETRAINS_MAX 16u

static uint32_t rx_read(const pl_bus *bus, uint32_t address)
{
    return bus->read(bus->context, PL_PORT_RX, address);
}

static void rx_write(const pl_bus *bus, uint32_t address, uint32_t value)
{
    bus->write(bus->context, PL_PORT_RX, address, value);
}

void pl_default_config(pl_config *config)
{
    if (config == NULL) {
        return;
    }
    config->live_mask = PL_LIVE_MASK;
    config->window = PL_WINDOW_DEFAULT;
    config->sweep_timeout = PL_SWEEP_TIMEOUT_DEFAULT;
    config->slip_timeout = PL_SLIP_TIMEOUT_DEFAULT;
    config->watchdog_limit = PL_WATCHDOG_LIMIT_DEFAULT;
    config->pattern_polls = 1000u;
    /* a read takes at least two APB clocks, so the watchdog ends a wait on a dead clock first */
    config->command_polls = 10000u;
    /* one poll is at least one APB transaction, so these only bound a hung bus */
    config->sweep_polls = 1000000u;
    config->slip_polls = 100000u;
    config->retrains = 2u;
    config->leave_pattern_prbs7 = 0;
}

const char *pl_status_name(pl_status status)
{
    switch (status) {
    case PL_OK: return "ok";
    case PL_OK_DEAD_BITS: return "ok with dead bits left out";
    case PL_ERROR_ARGUMENT: return "bad argument";
    case PL_ERROR_ID: return "wrong register block ID";
    case PL_ERROR_NO_LIVE_BIT: return "no live bit";
    case PL_ERROR_SWEEP_FAILURE: return "no common passing code";
    case PL_ERROR_SWEEP_TIMEOUT: return "sweep time-out";
    case PL_ERROR_SLIP_TIMEOUT: return "slip-search time-out";
    case PL_ERROR_WATCHDOG: return "RX watchdog";
    case PL_ERROR_POLL_TIMEOUT: return "poll count ran out";
    case PL_ERROR_BUS: return "pattern in use differs from the pattern written";
    case PL_ERROR_SKEW: return "bits skewed against each other after the slip search";
    case PL_ERROR_SPREAD: return "bit spread beyond the slip window";
    case PL_ERROR_RESET: return "a die was reset during every training";
    case PL_ERROR_RX_RESET: return "RX logic reset since the last training";
    }
    return "unknown";
}

static pl_status wait_pattern(const pl_bus *bus, uint32_t polls)
{
    uint32_t poll;

    for (poll = 0; poll < polls; poll++) {
        if ((bus->read(bus->context, PL_PORT_TX, PL_TX_STATUS) & PL_TX_STATUS_PENDING) == 0u) {
            return PL_OK;
        }
    }
    return PL_ERROR_POLL_TIMEOUT;
}

/* TX_PATTERN reads the pattern in use, which matches the written one once PENDING is clear */
static pl_status set_pattern(const pl_bus *bus, uint32_t pattern, int clear_reset, uint32_t polls)
{
    pl_status outcome;

    outcome = wait_pattern(bus, polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    bus->write(bus->context, PL_PORT_TX, PL_TX_PATTERN, pattern | (clear_reset ? PL_PATTERN_CLEAR_RESET : 0u));
    outcome = wait_pattern(bus, polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((bus->read(bus->context, PL_PORT_TX, PL_TX_PATTERN) & PL_PATTERN_MASK) != pattern) {
        return PL_ERROR_BUS;
    }
    return PL_OK;
}

pl_status pl_set_pattern(const pl_bus *bus, uint32_t pattern, uint32_t polls)
{
    if (bus == NULL || pattern > PL_PATTERN_ALIGNMENT) {
        return PL_ERROR_ARGUMENT;
    }
    return set_pattern(bus, pattern, 0, polls);
}

/* waits until no command is pending; the command fields can be written then */
static pl_status wait_taken(const pl_bus *bus, uint32_t polls, uint32_t *status)
{
    uint32_t poll;

    for (poll = 0; poll < polls; poll++) {
        *status = rx_read(bus, PL_RX_STATUS);
        if ((*status & PL_STATUS_WATCHDOG) != 0u) {
            return PL_ERROR_WATCHDOG;
        }
        if ((*status & PL_STATUS_PENDING) == 0u) {
            return PL_OK;
        }
    }
    return PL_ERROR_POLL_TIMEOUT;
}

/* a reset of the RX APB side alone restores every field's default, so the fields and the watchdog
   limit are written again with each phase command, and with fields NULL only the command is written */
static pl_status run_command(const pl_bus *bus, const pl_config *fields, uint32_t live_mask,
                             uint32_t command, uint32_t command_polls, uint32_t phase_polls,
                             uint32_t *status, uint32_t *polls)
{
    pl_status outcome;
    uint32_t poll;

    if (fields != NULL) {
        rx_write(bus, PL_RX_WATCHDOG_LIMIT, fields->watchdog_limit);
    }
    outcome = wait_taken(bus, command_polls, status);
    if (outcome != PL_OK) {
        return outcome;
    }
    if (fields != NULL) {
        rx_write(bus, PL_RX_LIVE, live_mask);
        rx_write(bus, PL_RX_WINDOW, fields->window);
        rx_write(bus, PL_RX_SWEEP_TIMEOUT, fields->sweep_timeout);
        rx_write(bus, PL_RX_SLIP_TIMEOUT, fields->slip_timeout);
    }
    rx_write(bus, PL_RX_CONTROL, command);
    for (poll = 0; poll < phase_polls; poll++) {
        *status = rx_read(bus, PL_RX_STATUS);
        (*polls)++;
        if ((*status & PL_STATUS_WATCHDOG) != 0u) {
            return PL_ERROR_WATCHDOG;
        }
        if ((*status & (PL_STATUS_PENDING | PL_STATUS_BUSY)) == 0u) {
            return PL_OK;
        }
    }
    return PL_ERROR_POLL_TIMEOUT;
}

/* the training-clock count runs until the check ends, so a training given up stops it */
static pl_status give_up(const pl_bus *bus, const pl_config *config, pl_result *result, pl_status outcome)
{
    uint32_t status = 0;

    if (outcome != PL_ERROR_WATCHDOG && outcome != PL_ERROR_POLL_TIMEOUT) {
        (void)run_command(bus, NULL, 0u, PL_COMMAND_ABORT, config->command_polls, config->command_polls,
                          &status, &result->polls);
    }
    return outcome;
}

/* PL_OK with RESET in the status means that the training must start again */
static pl_status sweep(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    uint32_t dead;
    uint32_t attempt;
    uint32_t command = PL_COMMAND_SWEEP;
    pl_status outcome;

    for (attempt = 0; attempt <= config->retrains; attempt++) {
        if (result->live_mask == 0u) {
            return PL_ERROR_NO_LIVE_BIT;
        }
        result->attempts++;
        outcome = run_command(bus, config, result->live_mask, command, config->command_polls,
                              config->sweep_polls, &status, &result->polls);
        result->status = status;
        if (outcome != PL_OK || (status & PL_STATUS_RESET) != 0u) {
            return outcome;
        }
        if ((status & PL_STATUS_TIMEOUT) != 0u) {
            return PL_ERROR_SWEEP_TIMEOUT;
        }
        if ((status & PL_STATUS_SWEEP_DONE) != 0u) {
            return PL_OK;
        }
        /* a bit that never passed empties the AND map; leave it out and sweep again */
        dead = rx_read(bus, PL_RX_DEAD) & result->live_mask;
        if (dead == 0u || dead == result->live_mask) {
            result->dead_mask |= dead;
            return PL_ERROR_SWEEP_FAILURE;
        }
        result->dead_mask |= dead;
        result->live_mask &= ~dead;
        command = PL_COMMAND_SWEEP | PL_COMMAND_CONTINUE;
    }
    return PL_ERROR_SWEEP_FAILURE;
}

static pl_status slip_search(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    uint32_t dead;
    uint32_t attempt;
    pl_status outcome;

    for (attempt = 0; attempt <= config->retrains; attempt++) {
        if (result->live_mask == 0u) {
            return PL_ERROR_NO_LIVE_BIT;
        }
        outcome = run_command(bus, config, result->live_mask, PL_COMMAND_SLIP_SEARCH, config->command_polls,
                              config->slip_polls, &status, &result->polls);
        result->status = status;
        if (outcome != PL_OK || (status & PL_STATUS_RESET) != 0u) {
            return outcome;
        }
        if ((status & PL_STATUS_DONE) != 0u) {
            return PL_OK;
        }
        if ((status & PL_STATUS_SPREAD) != 0u) {
            return PL_ERROR_SPREAD;
        }
        if ((status & PL_STATUS_TIMEOUT) == 0u) {
            return PL_ERROR_NO_LIVE_BIT;
        }
        /* every live bit without a marker is flagged; search again without them */
        dead = rx_read(bus, PL_RX_DEAD) & result->live_mask;
        if (dead == 0u || dead == result->live_mask) {
            result->dead_mask |= dead;
            return PL_ERROR_SLIP_TIMEOUT;
        }
        result->dead_mask |= dead;
        result->live_mask &= ~dead;
    }
    return PL_ERROR_SLIP_TIMEOUT;
}

/* the check needs PRBS7 in use at the TX; traffic waits for its end */
static pl_status check(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    pl_status outcome;

    outcome = set_pattern(bus, PL_PATTERN_PRBS7, 0, config->pattern_polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    outcome = run_command(bus, config, result->live_mask, PL_COMMAND_CHECK, config->command_polls,
                          config->command_polls, &status, &result->polls);
    result->status = status;
    if (outcome != PL_OK || (status & PL_STATUS_RESET) != 0u) {
        return outcome;
    }
    if ((status & PL_STATUS_SKEW) != 0u) {
        result->skew_mask = rx_read(bus, PL_RX_SKEW) & PL_SKEW_MASK;
        return PL_ERROR_SKEW;
    }
    return PL_OK;
}

/* the counters are cleared after the snapshot, so the next read-out counts from the end of training.
   Returns nonzero when either command shows a reset of the RX logic. */
static int read_results(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    uint32_t code;
    uint32_t bit;

    code = rx_read(bus, PL_RX_CODE);
    result->code = (code >> PL_CODE_TARGET_SHIFT) & PL_CODE_MASK;
    result->applied_code = (code >> PL_CODE_APPLIED_SHIFT) & PL_CODE_MASK;
    result->pass_map_low = rx_read(bus, PL_RX_PASS_MAP_LOW);
    result->pass_map_high = rx_read(bus, PL_RX_PASS_MAP_HIGH);
    for (bit = 0; bit < PL_BITS; bit++) {
        result->slips[bit] = rx_read(bus, PL_RX_SLIP(bit)) & PL_SLIP_MASK;
    }
    if (run_command(bus, NULL, 0u, PL_COMMAND_SNAPSHOT, config->command_polls, config->command_polls,
                    &status, &result->polls) == PL_OK) {
        if ((status & PL_STATUS_RESET) != 0u) {
            result->status = status;
            return 1;
        }
        result->training_clocks = rx_read(bus, PL_RX_TRAINING_CLOCKS) & PL_TRAINING_CLOCKS_MASK;
    }
    if (run_command(bus, NULL, 0u, PL_COMMAND_CLEAR_ERRORS, config->command_polls, config->command_polls,
                    &status, &result->polls) == PL_OK
        && (status & PL_STATUS_RESET) != 0u) {
        result->status = status;
        return 1;
    }
    return 0;
}

static void clear_result(const pl_config *config, pl_result *result)
{
    uint32_t bit;

    result->status = 0;
    result->code = 0;
    result->applied_code = 0;
    for (bit = 0; bit < PL_BITS; bit++) {
        result->slips[bit] = 0;
    }
    result->dead_mask = 0;
    result->live_mask = config->live_mask & PL_LIVE_MASK;
    result->training_clocks = 0;
    result->skew_mask = 0;
    result->pass_map_low = 0;
    result->pass_map_high = 0;
    result->estimated = 0;
}

/* one training from the sweep; PL_OK with a RESET bit set on either die means start again */
static pl_status train_once(const pl_bus *bus, const pl_config *config, pl_result *result, int *was_reset)
{
    pl_status outcome;

    *was_reset = 0;

    /* sweep on PRBS7; the first pattern write clears the TX reset flag */
    outcome = set_pattern(bus, PL_PATTERN_PRBS7, 1, config->pattern_polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    outcome = sweep(bus, config, result);
    if (outcome != PL_OK) {
        return give_up(bus, config, result, outcome);
    }
    if ((result->status & PL_STATUS_RESET) != 0u) {
        *was_reset = 1;
        return PL_OK;
    }
    result->estimated = (result->status & PL_STATUS_ESTIMATED) != 0u;

    /* slip search on the alignment pattern */
    outcome = set_pattern(bus, PL_PATTERN_ALIGNMENT, 0, config->pattern_polls);
    if (outcome != PL_OK) {
        return give_up(bus, config, result, outcome);
    }
    outcome = slip_search(bus, config, result);
    if (outcome != PL_OK) {
        return give_up(bus, config, result, outcome);
    }
    if ((result->status & PL_STATUS_RESET) != 0u) {
        *was_reset = 1;
        return PL_OK;
    }

    /* cross-bit check on PRBS7, then both reset flags */
    outcome = check(bus, config, result);
    if (outcome != PL_OK) {
        return give_up(bus, config, result, outcome);
    }
    if ((result->status & PL_STATUS_RESET) != 0u
        || (bus->read(bus->context, PL_PORT_TX, PL_TX_STATUS) & PL_TX_STATUS_RESET) != 0u) {
        *was_reset = 1;
        return PL_OK;
    }
    *was_reset = read_results(bus, config, result);
    return PL_OK;
}

pl_status pl_train(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    pl_status outcome;
    uint32_t training;
    int was_reset = 0;

    if (bus == NULL || bus->read == NULL || bus->write == NULL || config == NULL || result == NULL
        || config->window == 0u || config->window > PL_WINDOW_MAX
        || config->watchdog_limit == 0u || config->watchdog_limit > PL_WATCHDOG_LIMIT_MASK
        || config->retrains > PL_RETRAINS_MAX) {
        return PL_ERROR_ARGUMENT;
    }

    clear_result(config, result);
    result->attempts = 0;
    result->trainings = 0;
    result->polls = 0;

    if (bus->read(bus->context, PL_PORT_TX, PL_TX_ID) != PL_TX_ID_VALUE
        || rx_read(bus, PL_RX_ID) != PL_RX_ID_VALUE) {
        return PL_ERROR_ID;
    }
    if (result->live_mask == 0u) {
        return PL_ERROR_NO_LIVE_BIT;
    }

    for (training = 0; training <= config->retrains; training++) {
        clear_result(config, result);
        result->trainings++;
        outcome = train_once(bus, config, result, &was_reset);
        if (outcome != PL_OK) {
            return outcome;
        }
        if (!was_reset) {
            break;
        }
    }
    if (was_reset) {
        return give_up(bus, config, result, PL_ERROR_RESET);
    }

    outcome = set_pattern(bus, config->leave_pattern_prbs7 ? PL_PATTERN_PRBS7 : PL_PATTERN_TRAFFIC, 0,
                          config->pattern_polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    return result->dead_mask != 0u ? PL_OK_DEAD_BITS : PL_OK;
}

pl_status pl_read_errors(const pl_bus *bus, uint32_t command_polls, uint32_t errors[PL_BITS])
{
    uint32_t status = 0;
    uint32_t polls = 0;
    uint32_t bit;
    pl_status outcome;

    if (bus == NULL || errors == NULL) {
        return PL_ERROR_ARGUMENT;
    }
    outcome = run_command(bus, NULL, 0u, PL_COMMAND_SNAPSHOT, command_polls, command_polls, &status, &polls);
    if (outcome != PL_OK) {
        return outcome;
    }

    /* a snapshot that reaches the RX logic within four clocks of its reset is dropped and still ends
       cleanly, and a reset after it zeroes the counts, so RESET is tested before the reads and again
       with the clear that restarts the count */
    if ((status & PL_STATUS_RESET) != 0u) {
        return PL_ERROR_RX_RESET;
    }
    for (bit = 0; bit < PL_BITS; bit++) {
        errors[bit] = rx_read(bus, PL_RX_ERRORS(bit)) & PL_ERRORS_MASK;
    }
    outcome = run_command(bus, NULL, 0u, PL_COMMAND_CLEAR_ERRORS, command_polls, command_polls, &status, &polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((status & PL_STATUS_RESET) != 0u) {
        return PL_ERROR_RX_RESET;
    }
    return PL_OK;
}
