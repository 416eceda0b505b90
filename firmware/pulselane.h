#ifndef PULSELANE_H
#define PULSELANE_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ports */
enum { PL_PORT_TX = 0, PL_PORT_RX = 1 };

/* sixteen logical bits on seventeen physical bits, physical 16 being the spare */
#define PL_BITS 16u
#define PL_PHYSICAL_BITS 17u
#define PL_SPARE 16u
#define PL_CODES 64u

/* tx_top registers */
#define PL_TX_ID                 0x000u
#define PL_TX_PATTERN            0x004u
#define PL_TX_STATUS             0x008u
#define PL_TX_REPAIR             0x00Cu

#define PL_TX_ID_VALUE           0x504C5458u

#define PL_PATTERN_MASK          0x3u
#define PL_PATTERN_TRAFFIC       0x0u
#define PL_PATTERN_PRBS7         0x1u
#define PL_PATTERN_ALIGNMENT     0x2u
#define PL_PATTERN_CLEAR_RESET   0x4u

#define PL_TX_STATUS_PENDING     0x1u
#define PL_TX_STATUS_RESET       0x2u

/* TX_REPAIR and RX_REPAIR: the repaired physical bit, or none */
#define PL_REPAIR_MASK           0x1Fu
#define PL_REPAIR_NONE           31u
#define PL_REPAIR_KEEP           30u   /* RX command field only: the repair in use stays */

/* rx_top registers */
#define PL_RX_ID                 0x000u
#define PL_RX_CONTROL            0x004u
#define PL_RX_STATUS             0x008u
#define PL_RX_LIVE               0x00Cu
#define PL_RX_WINDOW             0x010u
#define PL_RX_SWEEP_TIMEOUT      0x014u
#define PL_RX_SLIP_TIMEOUT       0x018u
#define PL_RX_WATCHDOG_LIMIT     0x01Cu
#define PL_RX_MANUAL_CODE        0x020u
#define PL_RX_CODE               0x024u
#define PL_RX_DEAD               0x028u
#define PL_RX_PASS_MAP_LOW       0x02Cu
#define PL_RX_PASS_MAP_HIGH      0x030u
#define PL_RX_TRAINING_CLOCKS    0x034u
#define PL_RX_SKEW               0x038u
#define PL_RX_REPAIR             0x03Cu
#define PL_RX_RECENTRE_SPAN      0x040u
#define PL_RX_RECENTRE_TIMEOUT   0x044u
#define PL_RX_RECENTRE_WALLS     0x048u
#define PL_RX_SLIP(bit)          (0x080u + 4u * (uint32_t)(bit))   /* logical bits 0 to 15 */
#define PL_RX_ERRORS(bit)        (0x100u + 4u * (uint32_t)(bit))   /* bits 0 to 15 and the spare */
#define PL_RX_RECORD(word)       (0x180u + 4u * (uint32_t)(word))  /* words 0 to 10 */

#define PL_RX_ID_VALUE           0x504C5258u

/* PL_RX_CONTROL commands */
#define PL_COMMAND_MASK          0xFu
#define PL_COMMAND_SWEEP         0x1u
#define PL_COMMAND_SLIP_SEARCH   0x2u
#define PL_COMMAND_APPLY_CODE    0x3u
#define PL_COMMAND_SNAPSHOT      0x4u
#define PL_COMMAND_CLEAR_ERRORS  0x5u
#define PL_COMMAND_ABORT         0x6u
#define PL_COMMAND_CHECK         0x7u
#define PL_COMMAND_RECENTRE      0x8u
#define PL_COMMAND_CONTINUE      0x10u

/* PL_RX_STATUS */
#define PL_STATUS_PENDING        (1u << 0)
#define PL_STATUS_BUSY           (1u << 1)
#define PL_STATUS_SWEEP_DONE     (1u << 2)
#define PL_STATUS_DONE           (1u << 3)
#define PL_STATUS_FAILURE        (1u << 4)
#define PL_STATUS_TIMEOUT        (1u << 5)
#define PL_STATUS_WATCHDOG       (1u << 6)
#define PL_STATUS_ESTIMATED      (1u << 7)
#define PL_STATUS_SPREAD         (1u << 8)
#define PL_STATUS_SKEW           (1u << 9)
#define PL_STATUS_RESET          (1u << 10)
#define PL_STATUS_ERRORS         (1u << 11)
#define PL_STATUS_CENTRED        (1u << 12)

/* fields */
#define PL_LIVE_MASK             0x1FFFFu
#define PL_LOGICAL_MASK          0xFFFFu
#define PL_WINDOW_MASK           0x3FFu
#define PL_WINDOW_DEFAULT        256u
#define PL_WINDOW_MAX            512u
#define PL_TIMEOUT_MASK          0xFFFFu
#define PL_SWEEP_TIMEOUT_DEFAULT 40000u
#define PL_SLIP_TIMEOUT_DEFAULT  512u
#define PL_WATCHDOG_LIMIT_MASK   0xFFFFFu
#define PL_WATCHDOG_LIMIT_DEFAULT 4096u
#define PL_CODE_MASK             0x3Fu
#define PL_CODE_TARGET_SHIFT     0u
#define PL_CODE_APPLIED_SHIFT    8u
#define PL_DEAD_MASK             0x1FFFFu
#define PL_TRAINING_CLOCKS_MASK  0x1FFFFu
#define PL_SLIP_MASK             0x3Fu
#define PL_SKEW_MASK             0xFFFFu
#define PL_ERRORS_MASK           0xFFFFu
#define PL_RECENTRE_SPAN_MASK    0x3Fu
#define PL_RECENTRE_SPAN_DEFAULT 24u
#define PL_RECENTRE_TIMEOUT_DEFAULT 8000u
#define PL_RECENTRE_WINDOW_DEFAULT 64u
#define PL_REPAIR_GAIN_DEFAULT   3u

/* PL_RX_RECORD: five bits a code, six codes a word, code 6w in the low bits of word w. An
   entry is the one physical bit that failed at that code, or one of these */
#define PL_RECORD_MASK           0x1Fu
#define PL_RECORD_WORDS          11u
#define PL_RECORD_MANY           30u
#define PL_RECORD_ALL_PASS       31u

/* training code */
typedef struct pl_bus {
    uint32_t (*read)(void *context, int port, uint32_t address);
    void (*write)(void *context, int port, uint32_t address, uint32_t value);
    void *context;
} pl_bus;

typedef enum pl_status {
    PL_OK = 0,               /* every live bit trained */
    PL_OK_DEAD_BITS,         /* trained with the bits in dead_mask left out */
    PL_ERROR_ARGUMENT,       /* null pointer or a field out of range */
    PL_ERROR_ID,             /* an ID register read back a wrong value */
    PL_ERROR_NO_LIVE_BIT,    /* nothing left to train */
    PL_ERROR_SWEEP_TIMEOUT,  /* the sweep hit its time-out */
    PL_ERROR_SLIP_TIMEOUT,   /* a live bit never showed its marker */
    PL_ERROR_WATCHDOG,       /* no progress on the RX side, e.g. a dead forwarded clock */
    PL_ERROR_POLL_TIMEOUT,   /* a poll count ran out */
    PL_ERROR_BUS,            /* the pattern in use is not the one written */
    PL_ERROR_SKEW,           /* the cross-bit check found bits off the common word */
    PL_ERROR_SPREAD,         /* the bits arrive more than 31 UI apart */
    PL_ERROR_RESET,          /* a die was reset during every training */
    PL_ERROR_RX_RESET,       /* the RX logic was reset since the last training; the error counts are lost */
    PL_OK_REPAIRED,          /* trained with one physical bit repaired */
    PL_ERROR_UNREPAIRABLE,   /* two dead bits, or no passing code without any one bit */
    PL_ERROR_CHECK_ERRORS,   /* the PRBS7 count after the cross-bit check saw errors */
    PL_ERROR_RECENTRE_FAILURE, /* the present code fails, so the link must be trained again */
    PL_ERROR_RECENTRE_TIMEOUT  /* the re-centring hit its time-out and went back to its first code */
} pl_status;

typedef struct pl_config {
    uint32_t live_mask;          /* physical bits that may carry data, 0 to 16 */
    uint16_t window;             /* count window, logic clocks, 1 to 512 */
    uint16_t sweep_timeout;      /* logic clocks */
    uint16_t slip_timeout;       /* logic clocks */
    uint32_t watchdog_limit;     /* APB clocks */
    uint32_t pattern_polls;      /* polls for a TX pattern change */
    uint32_t command_polls;      /* polls for a command to be taken, at least the watchdog limit */
    uint32_t sweep_polls;        /* polls for the sweep to end */
    uint32_t slip_polls;         /* polls for the slip search to end */
    uint32_t retrains;           /* trainings after a reset */
    uint32_t repair_gain;        /* codes that a repair must add to the run to be taken */
    uint16_t recentre_window;    /* count window of a re-centring, logic clocks */
    uint16_t recentre_span;      /* codes stepped on each side, at most */
    uint16_t recentre_timeout;   /* logic clocks */
    int leave_pattern_prbs7;     /* nonzero keeps the TX on PRBS7 at the end */
} pl_config;

typedef struct pl_result {
    uint32_t status;             /* last PL_RX_STATUS */
    uint32_t code;               /* chosen delay code */
    uint32_t applied_code;       /* code at the delay line */
    uint32_t slips[PL_BITS];     /* per logical bit, UI, 0 to 47 */
    uint32_t dead_mask;          /* physical bits flagged dead */
    uint32_t live_mask;          /* physical bits swept */
    uint32_t repair;             /* repaired physical bit, or PL_REPAIR_NONE */
    uint32_t repair_undone;      /* nonzero when the check after a repair failed and the repair was undone */
    uint32_t run_without_repair; /* longest passing run of the sixteen logical bits, codes */
    uint32_t run_with_repair;    /* longest passing run without the best single bit, codes */
    uint32_t record[PL_CODES];   /* the sweep's record, one entry a code */
    uint32_t training_clocks;    /* logic clocks from the first sweep to the end of the check */
    uint32_t skew_mask;          /* bits that the cross-bit check found skewed */
    uint32_t pass_map_low;       /* AND map of the logical bits in use, codes 0 to 31 */
    uint32_t pass_map_high;      /* codes 32 to 63 */
    uint32_t estimated;          /* nonzero when the code came from an end run */
    uint32_t attempts;           /* sweeps run */
    uint32_t trainings;          /* trainings started, more than one after a reset */
    uint32_t polls;              /* status reads in all */
} pl_result;

typedef struct pl_recentre_result {
    uint32_t status;             /* last PL_RX_STATUS */
    uint32_t start_code;         /* code before the re-centring */
    uint32_t code;               /* code applied at its end */
    uint32_t left;               /* lowest passing code seen */
    uint32_t right;              /* highest passing code seen */
    uint32_t estimated;          /* nonzero when a side was cut by code 0 or 63 or by the span */
    uint32_t clocks;             /* logic clocks from the command to its end */
} pl_recentre_result;

void pl_default_config(pl_config *config);
pl_status pl_train(const pl_bus *bus, const pl_config *config, pl_result *result);
pl_status pl_recentre(const pl_bus *bus, const pl_config *config, pl_recentre_result *result);
pl_status pl_read_errors(const pl_bus *bus, uint32_t command_polls, uint32_t errors[PL_PHYSICAL_BITS]);
int pl_choose_code(const uint32_t pass[PL_CODES], uint32_t *code, uint32_t *estimated);
pl_status pl_set_pattern(const pl_bus *bus, uint32_t pattern, uint32_t polls);
const char *pl_status_name(pl_status status);

#ifdef __cplusplus
}
#endif

#endif
