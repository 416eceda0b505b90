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
    config->repair_gain = PL_REPAIR_GAIN_DEFAULT;
    config->recentre_window = PL_RECENTRE_WINDOW_DEFAULT;
    config->recentre_span = PL_RECENTRE_SPAN_DEFAULT;
    config->recentre_timeout = PL_RECENTRE_TIMEOUT_DEFAULT;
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
    case PL_ERROR_SWEEP_TIMEOUT: return "sweep time-out";
    case PL_ERROR_SLIP_TIMEOUT: return "slip-search time-out";
    case PL_ERROR_WATCHDOG: return "RX watchdog";
    case PL_ERROR_POLL_TIMEOUT: return "poll count ran out";
    case PL_ERROR_BUS: return "pattern in use differs from the pattern written";
    case PL_ERROR_SKEW: return "bits skewed against each other after the slip search";
    case PL_ERROR_SPREAD: return "bit spread beyond the slip window";
    case PL_ERROR_RESET: return "a die was reset during every training";
    case PL_ERROR_RX_RESET: return "RX logic reset since the last training";
    case PL_OK_REPAIRED: return "ok with one bit repaired";
    case PL_ERROR_UNREPAIRABLE: return "no single repair leaves a passing code";
    case PL_ERROR_CHECK_ERRORS: return "errors in the PRBS7 count after the cross-bit check";
    case PL_ERROR_RECENTRE_FAILURE: return "the present code fails; train again";
    case PL_ERROR_RECENTRE_TIMEOUT: return "re-centring time-out";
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

/* TX_PATTERN and TX_REPAIR read the value in use, which matches the written one once PENDING is clear */
static pl_status tx_set(const pl_bus *bus, uint32_t address, uint32_t value, uint32_t extra, uint32_t mask,
                        uint32_t polls)
{
    pl_status outcome;

    outcome = wait_pattern(bus, polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    bus->write(bus->context, PL_PORT_TX, address, value | extra);
    outcome = wait_pattern(bus, polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((bus->read(bus->context, PL_PORT_TX, address) & mask) != value) {
        return PL_ERROR_BUS;
    }
    return PL_OK;
}

static pl_status set_pattern(const pl_bus *bus, uint32_t pattern, int clear_reset, uint32_t polls)
{
    return tx_set(bus, PL_TX_PATTERN, pattern, clear_reset ? PL_PATTERN_CLEAR_RESET : 0u, PL_PATTERN_MASK, polls);
}

pl_status pl_set_pattern(const pl_bus *bus, uint32_t pattern, uint32_t polls)
{
    if (bus == NULL || pattern > PL_PATTERN_ALIGNMENT) {
        return PL_ERROR_ARGUMENT;
    }
    return set_pattern(bus, pattern, 0, polls);
}

/* the TX takes a repair only out of traffic */
static pl_status set_tx_repair(const pl_bus *bus, uint32_t repair, uint32_t polls)
{
    return tx_set(bus, PL_TX_REPAIR, repair, 0u, PL_REPAIR_MASK, polls);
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
static pl_status run_fields(const pl_bus *bus, const pl_config *fields, uint32_t live_mask, uint32_t window,
                            uint32_t repair, uint32_t command, uint32_t command_polls, uint32_t phase_polls,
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
        rx_write(bus, PL_RX_WINDOW, window);
        rx_write(bus, PL_RX_SWEEP_TIMEOUT, fields->sweep_timeout);
        rx_write(bus, PL_RX_SLIP_TIMEOUT, fields->slip_timeout);
        rx_write(bus, PL_RX_REPAIR, repair);
        rx_write(bus, PL_RX_RECENTRE_SPAN, fields->recentre_span);
        rx_write(bus, PL_RX_RECENTRE_TIMEOUT, fields->recentre_timeout);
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

/* the training commands carry the repair that the training has chosen so far */
static pl_status run_command(const pl_bus *bus, const pl_config *fields, uint32_t live_mask, uint32_t repair,
                             uint32_t command, uint32_t command_polls, uint32_t phase_polls,
                             uint32_t *status, uint32_t *polls)
{
    return run_fields(bus, fields, live_mask, fields != NULL ? fields->window : 0u, repair, command,
                      command_polls, phase_polls, status, polls);
}

/* the training-clock count runs until the check ends, so a training given up stops it */
static pl_status give_up(const pl_bus *bus, const pl_config *config, pl_result *result, pl_status outcome)
{
    uint32_t status = 0;

    if (outcome != PL_ERROR_WATCHDOG && outcome != PL_ERROR_POLL_TIMEOUT) {
        (void)run_command(bus, NULL, 0u, 0u, PL_COMMAND_ABORT, config->command_polls, config->command_polls,
                          &status, &result->polls);
    }
    return outcome;
}

/* one sweep over every physical bit with no repair; its record holds, at each code, whether every bit
   passed or which single bit failed. PL_OK with RESET in the status means that the training must start
   again */
static pl_status sweep(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    uint32_t word;
    uint32_t code;
    pl_status outcome;

    result->attempts++;
    outcome = run_command(bus, config, result->live_mask, PL_REPAIR_NONE, PL_COMMAND_SWEEP, config->command_polls,
                          config->sweep_polls, &status, &result->polls);
    result->status = status;
    if (outcome != PL_OK || (status & PL_STATUS_RESET) != 0u) {
        return outcome;
    }
    if ((status & PL_STATUS_TIMEOUT) != 0u) {
        return PL_ERROR_SWEEP_TIMEOUT;
    }
    result->dead_mask = rx_read(bus, PL_RX_DEAD) & result->live_mask;
    for (word = 0; word < PL_RECORD_WORDS; word++) {
        uint32_t value = rx_read(bus, PL_RX_RECORD(word));

        for (code = 6u * word; code < 6u * word + 6u && code < PL_CODES; code++) {
            result->record[code] = (value >> (5u * (code - 6u * word))) & PL_RECORD_MASK;
        }
    }
    return PL_OK;
}

/* the code choice of the sequencer: the centre of the longest run with a failing code on both sides,
   else a point in the longer end run placed from both end runs. Returns nonzero for an empty map. */
int pl_choose_code(const uint32_t pass[PL_CODES], uint32_t *code, uint32_t *estimated)
{
    uint32_t index;
    uint32_t run = 0, start = 0, left = 0, best = 0, best_start = 0;
    uint32_t right, longer, shorter, distance;

    for (index = 0; index < PL_CODES; index++) {
        if (pass[index]) {
            if (run == 0u) {
                start = index;
            }
            run++;
        } else if (run != 0u) {
            if (start == 0u) {
                left = run;
            } else if (run > best) {
                best = run;
                best_start = start;
            }
            run = 0;
        }
    }
    *estimated = 0;
    if (best != 0u) {
        *code = best_start + (best - 1u) / 2u;
        return 0;
    }
    *estimated = 1;
    if (run == PL_CODES) {
        *code = 31u;
        return 0;
    }
    right = start != 0u ? run : 0u;
    longer = left >= right ? left : right;
    shorter = left >= right ? right : left;
    if (longer == 0u) {
        *estimated = 0;
        return 1;
    }
    distance = (2u * longer + shorter + 2u) / 4u;
    *code = left >= right ? left - distance : PL_CODES - 1u - right + distance;
    return 0;
}

/* the AND map of the sixteen logical bits with physical bit removed out of the way */
static void repaired_map(const pl_result *result, uint32_t removed, uint32_t pass[PL_CODES])
{
    uint32_t code;

    for (code = 0; code < PL_CODES; code++) {
        pass[code] = result->record[code] == PL_RECORD_ALL_PASS || result->record[code] == removed;
    }
}

static uint32_t longest_run(const uint32_t pass[PL_CODES])
{
    uint32_t code, run = 0, longest = 0;

    for (code = 0; code < PL_CODES; code++) {
        run = pass[code] ? run + 1u : 0u;
        if (run > longest) {
            longest = run;
        }
    }
    return longest;
}

static uint32_t bit_count(uint32_t mask)
{
    uint32_t count = 0;

    for (; mask != 0u; mask &= mask - 1u) {
        count++;
    }
    return count;
}

/* no repair while no bit is dead and the logical bits' run is within repair_gain codes of the best
   run without one bit; else the bit whose removal gives the longest run. A bit that is dead or left
   out of the live mask must be the one removed. */
static pl_status choose_repair(const pl_config *config, pl_result *result)
{
    uint32_t pass[PL_CODES];
    uint32_t unusable = (result->dead_mask | ~result->live_mask) & PL_LIVE_MASK;
    uint32_t candidate, best = PL_SPARE, best_run = 0, run_none;

    repaired_map(result, PL_SPARE, pass);
    run_none = longest_run(pass);
    result->run_without_repair = run_none;
    if (bit_count(unusable) >= 2u) {
        return PL_ERROR_UNREPAIRABLE;
    }
    for (candidate = 0; candidate < PL_PHYSICAL_BITS; candidate++) {
        uint32_t run;

        if (unusable != 0u && unusable != (1u << candidate)) {
            continue;
        }
        repaired_map(result, candidate, pass);
        run = longest_run(pass);
        if (run > best_run) {
            best_run = run;
            best = candidate;
        }
    }
    result->run_with_repair = best_run;
    if (best_run == 0u) {
        return PL_ERROR_UNREPAIRABLE;
    }
    if (unusable == 0u && run_none != 0u && best_run <= run_none + config->repair_gain) {
        best = PL_SPARE;
    }
    result->repair = best == PL_SPARE ? PL_REPAIR_NONE : best;
    return PL_OK;
}

/* both dies back to no repair, at the code in use */
static void undo_repair(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;

    if (result->repair == PL_REPAIR_NONE) {
        return;
    }
    (void)set_tx_repair(bus, PL_REPAIR_NONE, config->pattern_polls);
    rx_write(bus, PL_RX_MANUAL_CODE, result->code);
    (void)run_command(bus, config, PL_LOGICAL_MASK, PL_REPAIR_NONE, PL_COMMAND_APPLY_CODE, config->command_polls,
                      config->command_polls, &status, &result->polls);
    result->repair = PL_REPAIR_NONE;
    result->repair_undone = 1;
}

/* the code from the chosen map, applied with the repair on both dies */
static pl_status apply_repair(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t pass[PL_CODES];
    uint32_t status = 0;
    uint32_t code;
    pl_status outcome;

    repaired_map(result, result->repair == PL_REPAIR_NONE ? PL_SPARE : result->repair, pass);
    result->pass_map_low = 0;
    result->pass_map_high = 0;
    for (code = 0; code < PL_CODES; code++) {
        if (pass[code]) {
            if (code < 32u) {
                result->pass_map_low |= 1u << code;
            } else {
                result->pass_map_high |= 1u << (code - 32u);
            }
        }
    }
    if (pl_choose_code(pass, &result->code, &result->estimated) != 0) {
        return PL_ERROR_UNREPAIRABLE;
    }
    if (result->repair != PL_REPAIR_NONE) {
        outcome = set_tx_repair(bus, result->repair, config->pattern_polls);
        if (outcome != PL_OK) {
            return outcome;
        }
    }
    rx_write(bus, PL_RX_MANUAL_CODE, result->code);
    outcome = run_command(bus, config, PL_LOGICAL_MASK, result->repair, PL_COMMAND_APPLY_CODE,
                          config->command_polls, config->command_polls, &status, &result->polls);
    result->status = status;
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((bus->read(bus->context, PL_PORT_RX, PL_RX_REPAIR) & PL_REPAIR_MASK) != result->repair) {
        return PL_ERROR_BUS;
    }
    return PL_OK;
}

/* the slip search runs on the sixteen logical bits, all of which must show their marker */
static pl_status slip_search(const pl_bus *bus, const pl_config *config, pl_result *result)
{
    uint32_t status = 0;
    pl_status outcome;

    outcome = run_command(bus, config, PL_LOGICAL_MASK, result->repair, PL_COMMAND_SLIP_SEARCH,
                          config->command_polls, config->slip_polls, &status, &result->polls);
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
    result->dead_mask |= rx_read(bus, PL_RX_DEAD) & PL_DEAD_MASK;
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
    outcome = run_command(bus, config, PL_LOGICAL_MASK, result->repair, PL_COMMAND_CHECK, config->command_polls,
                          config->command_polls, &status, &result->polls);
    result->status = status;
    if (outcome != PL_OK || (status & PL_STATUS_RESET) != 0u) {
        return outcome;
    }
    if ((status & PL_STATUS_SKEW) != 0u) {
        result->skew_mask = rx_read(bus, PL_RX_SKEW) & PL_SKEW_MASK;
        return PL_ERROR_SKEW;
    }
    if ((status & PL_STATUS_ERRORS) != 0u) {
        return PL_ERROR_CHECK_ERRORS;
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
    for (bit = 0; bit < PL_BITS; bit++) {
        result->slips[bit] = rx_read(bus, PL_RX_SLIP(bit)) & PL_SLIP_MASK;
    }
    if (run_command(bus, NULL, 0u, 0u, PL_COMMAND_SNAPSHOT, config->command_polls, config->command_polls,
                    &status, &result->polls) == PL_OK) {
        if ((status & PL_STATUS_RESET) != 0u) {
            result->status = status;
            return 1;
        }
        result->training_clocks = rx_read(bus, PL_RX_TRAINING_CLOCKS) & PL_TRAINING_CLOCKS_MASK;
    }
    if (run_command(bus, NULL, 0u, 0u, PL_COMMAND_CLEAR_ERRORS, config->command_polls, config->command_polls,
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
    result->repair = PL_REPAIR_NONE;
    result->repair_undone = 0;
    result->run_without_repair = 0;
    result->run_with_repair = 0;
    for (bit = 0; bit < PL_CODES; bit++) {
        result->record[bit] = 0;
    }
    result->training_clocks = 0;
    result->skew_mask = 0;
    result->pass_map_low = 0;
    result->pass_map_high = 0;
    result->estimated = 0;
}

/* one training from no repair on both dies; PL_OK with a RESET bit set on either die means start
   again */
static pl_status train_once(const pl_bus *bus, const pl_config *config, pl_result *result, int *was_reset)
{
    pl_status outcome;

    *was_reset = 0;

    /* sweep on PRBS7; the first pattern write clears the TX reset flag */
    outcome = set_pattern(bus, PL_PATTERN_PRBS7, 1, config->pattern_polls);
    if (outcome == PL_OK) {
        outcome = set_tx_repair(bus, PL_REPAIR_NONE, config->pattern_polls);
    }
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

    /* the repair and the code from the record, on both dies */
    outcome = choose_repair(config, result);
    if (outcome == PL_OK) {
        outcome = apply_repair(bus, config, result);
    }
    if (outcome != PL_OK) {
        undo_repair(bus, config, result);
        return give_up(bus, config, result, outcome);
    }

    /* slip search on the alignment pattern */
    outcome = set_pattern(bus, PL_PATTERN_ALIGNMENT, 0, config->pattern_polls);
    if (outcome == PL_OK) {
        outcome = slip_search(bus, config, result);
    }
    if (outcome != PL_OK) {
        undo_repair(bus, config, result);
        return give_up(bus, config, result, outcome);
    }
    if ((result->status & PL_STATUS_RESET) != 0u) {
        *was_reset = 1;
        return PL_OK;
    }

    /* cross-bit check and PRBS7 count, then both reset flags */
    outcome = check(bus, config, result);
    if (outcome != PL_OK) {
        undo_repair(bus, config, result);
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
        || config->retrains > PL_RETRAINS_MAX || (config->live_mask & ~PL_LIVE_MASK) != 0u) {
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
    if (result->repair != PL_REPAIR_NONE) {
        return PL_OK_REPAIRED;
    }
    return result->dead_mask != 0u ? PL_OK_DEAD_BITS : PL_OK;
}

/* steps the code outward from the present one on PRBS7 and applies the centre of the passing run */
pl_status pl_recentre(const pl_bus *bus, const pl_config *config, pl_recentre_result *result)
{
    uint32_t status = 0;
    uint32_t polls = 0;
    uint32_t walls;
    pl_status outcome;

    if (bus == NULL || bus->read == NULL || bus->write == NULL || config == NULL || result == NULL
        || config->recentre_window == 0u || config->recentre_window > PL_WINDOW_MAX
        || config->recentre_span > PL_RECENTRE_SPAN_MASK || config->watchdog_limit == 0u
        || config->watchdog_limit > PL_WATCHDOG_LIMIT_MASK) {
        return PL_ERROR_ARGUMENT;
    }
    result->status = 0;
    result->start_code = (rx_read(bus, PL_RX_CODE) >> PL_CODE_APPLIED_SHIFT) & PL_CODE_MASK;
    result->code = result->start_code;
    result->left = result->start_code;
    result->right = result->start_code;
    result->estimated = 0;
    result->clocks = 0;

    outcome = set_pattern(bus, PL_PATTERN_PRBS7, 0, config->pattern_polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    outcome = run_fields(bus, config, PL_LOGICAL_MASK, config->recentre_window, PL_REPAIR_KEEP,
                         PL_COMMAND_RECENTRE, config->command_polls, config->sweep_polls, &status, &polls);
    result->status = status;
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((status & PL_STATUS_RESET) != 0u
        || (bus->read(bus->context, PL_PORT_TX, PL_TX_STATUS) & PL_TX_STATUS_RESET) != 0u) {
        return PL_ERROR_RESET;
    }
    result->code = (rx_read(bus, PL_RX_CODE) >> PL_CODE_APPLIED_SHIFT) & PL_CODE_MASK;
    if ((status & PL_STATUS_TIMEOUT) != 0u) {
        return PL_ERROR_RECENTRE_TIMEOUT;
    }
    if ((status & PL_STATUS_CENTRED) == 0u) {
        return PL_ERROR_RECENTRE_FAILURE;
    }
    walls = rx_read(bus, PL_RX_RECENTRE_WALLS);
    result->left = walls & PL_CODE_MASK;
    result->right = (walls >> 8) & PL_CODE_MASK;
    result->estimated = (status & PL_STATUS_ESTIMATED) != 0u;
    result->clocks = rx_read(bus, PL_RX_TRAINING_CLOCKS) & PL_TRAINING_CLOCKS_MASK;
    return set_pattern(bus, config->leave_pattern_prbs7 ? PL_PATTERN_PRBS7 : PL_PATTERN_TRAFFIC, 0,
                       config->pattern_polls);
}

pl_status pl_read_errors(const pl_bus *bus, uint32_t command_polls, uint32_t errors[PL_PHYSICAL_BITS])
{
    uint32_t status = 0;
    uint32_t polls = 0;
    uint32_t bit;
    pl_status outcome;

    if (bus == NULL || errors == NULL) {
        return PL_ERROR_ARGUMENT;
    }
    outcome = run_command(bus, NULL, 0u, 0u, PL_COMMAND_SNAPSHOT, command_polls, command_polls, &status, &polls);
    if (outcome != PL_OK) {
        return outcome;
    }

    /* a snapshot that reaches the RX logic within four clocks of its reset is dropped and still ends
       cleanly, and a reset after it zeroes the counts, so RESET is tested before the reads and again
       with the clear that restarts the count */
    if ((status & PL_STATUS_RESET) != 0u) {
        return PL_ERROR_RX_RESET;
    }
    for (bit = 0; bit < PL_PHYSICAL_BITS; bit++) {
        errors[bit] = rx_read(bus, PL_RX_ERRORS(bit)) & PL_ERRORS_MASK;
    }
    outcome = run_command(bus, NULL, 0u, 0u, PL_COMMAND_CLEAR_ERRORS, command_polls, command_polls, &status,
                          &polls);
    if (outcome != PL_OK) {
        return outcome;
    }
    if ((status & PL_STATUS_RESET) != 0u) {
        return PL_ERROR_RX_RESET;
    }
    return PL_OK;
}
